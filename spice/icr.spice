.subckt icr supply collector secondary_p centre secondary_n vss
* coupled coils
xcoils supply collector secondary_p centre secondary_n coupled_coils l1=1.18n l2=0.70n k=0.33

* primary damping and trim
xrdamp supply collector vss rppd w=1u l=5.9u
xctrim1 collector vss cap_cmim w=1.2u l=1.2u

* secondary tuning
xc2 secondary_p secondary_n cap_cmim w=5.1u l=5.1u
.ends icr
