.subckt quad rf_p rf_n lo_p lo_n bias_p bias_n out_p out_n vss
* lo coupling
xcc_p lo_p gate_p cap_cmim w=18u l=18u $ 490 fF, 14 ohm at 23.9 GHz against about 50 fF of gates
xcc_n lo_n gate_n cap_cmim w=18u l=18u $ as xcc_p

* gate returns
xrg_p bias_p gate_p vss rppd w=0.5u l=20u $ 10.5 kohm, a pole near 30 MHz with C_c that keeps the LO off the bias
xrg_n bias_n gate_n vss rppd w=0.5u l=20u $ as xrg_p

* switching quad
xm1 out_p gate_p rf_p vss sg13_lv_nmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ 10/0.13 in five fingers, about 100 ohm on at V_G + 0.4 V
xm2 out_n gate_n rf_p vss sg13_lv_nmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ matched to xm1
xm3 out_p gate_n rf_n vss sg13_lv_nmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ matched to xm1
xm4 out_n gate_p rf_n vss sg13_lv_nmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ matched to xm1
.ends quad
