.subckt icr supply collector secondary_p centre secondary_n vss
* coupled coils
xcoils supply collector secondary_p centre secondary_n coupled_coils l1=1.18n l2=0.70n k=0.33 $ tuned with C1 = 26 fF collector, 5 fF coil and 3 fF wiring, band centre 25 GHz

* primary damping and trim
xrdamp supply collector vss rppd w=1u l=5.9u $ 1.6 kohm, with coil loss and Q1 output loaded Q 4.85 and kQ 1.6
xctrim1 collector vss cap_cmim w=1.2u l=1.2u $ smallest cmim, kept for retuning after extraction

* secondary tuning
xc2 secondary_p secondary_n cap_cmim w=5.1u l=5.1u $ 39 fF, with the quad's 14 fF and the coil's 2.5 fF gives L2C2 = L1C1
.ends icr
