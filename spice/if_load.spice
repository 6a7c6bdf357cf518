.subckt if_load in_p in_n if_p if_n vss
* series isolation
xrx_p in_p if_p vss rppd w=1u l=1.4u $ 430 ohm, with the switch sets the held-on input near 920 ohm differential
xrx_n in_n if_n vss rppd w=1u l=1.4u $ as xrx_p

* load
xrd_p if_p vss vss rppd w=1u l=61u $ 16 kohm, the IF current develops across it, for the noise figure at ss_hot
xrd_n if_n vss vss rppd w=1u l=61u $ as xrd_p
xcif_p if_p vss cap_cmim w=6u l=6u $ 55 fF filters the LO leakage, IF pole stays above 300 MHz
xcif_n if_n vss cap_cmim w=6u l=6u $ as xcif_p
.ends if_load
