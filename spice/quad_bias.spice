.subckt quad_bias pbias quad_hold1 quad_hold0 vg_p vg_n standby vdd vss
* replica of one quad finger
xcopy_level replica_gate pbias vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ a quarter of I_B into the replica
xcopy_on on_level pbias vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ a quarter of I_B for the on level
xreplica vg_level replica_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one 2 um finger of the quad device

* The drop across r_drop follows I_B and takes back part of the replica's rise
* with it, so V_G less V_th moves less from -40 to 85 C.
xr_drop replica_gate vg_level vss rppd w=1u l=8.5u $ 2.3 kohm, V_G sits 18 to 41 mV above threshold over the corners

* on level
xr_on on_level replica_gate vss rppd w=0.5u l=125u $ 65 kohm, about 0.36 V above V_G at a quarter of I_B
xc_level vg_level vss cap_cmim w=18u l=18u $ 490 fF holds V_G against switching
xc_on on_level vss cap_cmim w=18u l=18u $ as xc_level

* hold inputs
xinvert_hold0_nmos not_hold0 quad_hold0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvert_hold0_pmos not_hold0 quad_hold0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuffer_hold0_nmos hold0 not_hold0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbuffer_hold0_pmos hold0 not_hold0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvert_hold1_nmos not_hold1 quad_hold1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvert_hold1_pmos not_hold1 quad_hold1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuffer_hold1_nmos hold1 not_hold1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbuffer_hold1_pmos hold1 not_hold1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* p phase: hold0 selects the on level, hold1 grounds the output
xselect_level_p_nmos select_p not_hold0 vg_level vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2u, returns within 0.3 us behind 10 kohm at ss_cold
xselect_level_p_pmos select_p hold0 vg_level vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xselect_on_p_nmos select_p hold0 on_level vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xselect_on_p_pmos select_p not_hold0 on_level vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpass_p_nmos vg_p not_hold1 select_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as the select switches
xpass_p_pmos vg_p hold1 select_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoff_p vg_p hold1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pulls the phase to 0 V

* n phase: hold1 selects the on level, hold0 grounds the output
xselect_level_n_nmos select_n not_hold1 vg_level vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xselect_level_n_pmos select_n hold1 vg_level vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xselect_on_n_nmos select_n hold1 on_level vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xselect_on_n_pmos select_n not_hold1 on_level vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpass_n_nmos vg_n not_hold0 select_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpass_n_pmos vg_n hold0 select_n vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoff_n vg_n hold0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* standby
xstandby_p vg_p standby vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xoff_p, the gates return to vss with no current left to hold them
xstandby_n vg_n standby vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xstandby_p

* output decoupling against lo feedthrough in the gate returns
xc_p vg_p vss cap_cmim w=12u l=12u $ 220 fF, small enough for the hold return
xc_n vg_n vss cap_cmim w=12u l=12u $ as xc_p
.ends quad_bias
