.subckt icr supply collector secondary_p centre secondary_n vss
* coupled coils
xcoils supply collector secondary_p centre secondary_n coupled_coils l1=1.202n l2=0.700n k=0.33 $ make icr: band centre 25.8 GHz with C1 = 34.2 fF, 26.3 fF collector with the LNA's wiring, 5 fF coil, 2.4 fF trim and 0.5 fF damping rppd

* primary damping and trim
xrdamp supply collector vss rppd w=1u l=6.0u $ 1.61 kohm, with the primary's loss R_S = 0.84 kohm for a loaded Q of 4.85 and kQ 1.6
xctrim1 collector vss cap_cmim w=1.2u l=1.2u $ smallest cmim, 2.35 fF, kept for retuning after extraction

* secondary tuning
xc2 secondary_p secondary_n cap_cmim w=5.23u l=5.23u $ 41.9 fF, with the quad's 14.3 fF and the coil's 2.5 fF C2 = 58.2 fF for L2C2 = L1C1
.ends icr
