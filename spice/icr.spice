.subckt icr supply collector secondary_p centre secondary_n vss
* coupled coils
xcoils supply collector secondary_p centre secondary_n coupled_coils l1=1.10n l2=0.694n k=0.33 $ make icr: band centre 25.8 GHz with C1 = 37.4 fF, 29.6 fF collector from the drawn core at 0.87 mA, 5 fF coil, 2.4 fF trim and 0.5 fF damping rppd

* primary damping and trim
xrdamp supply collector vss rppd w=1u l=5.45u $ 1.47 kohm, with the primary's loss R_S for a loaded Q of 4.85 and kQ 1.6
xctrim1 collector vss cap_cmim w=1.2u l=1.2u $ smallest cmim, 2.35 fF, kept for retuning after extraction

* secondary tuning
xc2 secondary_p secondary_n cap_cmim w=5.05u l=5.05u $ 39.0 fF, with the drawn quad's 16.6 fF and the coil's 2.5 fF C2 = 58.2 fF for L2C2 = L1C1
.ends icr
