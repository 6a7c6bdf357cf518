.subckt comparator replica iref strobe replica_on decision vdd vss

* load resistors R_C
xrc_iref vdd iref vss rppd w=30u l=76.5u $ 667 ohm at 30u width, 0.29 V at 0.435 mA, R_C mismatch under 0.06% of I_REF
xrc_replica_0 vdd replica vss rppd w=30u l=76.5u $ two units in parallel, since Q_rep carries twice I_REF
xrc_replica_1 vdd replica vss rppd w=30u l=76.5u

* preamplifier
* A static stage keeps the latch's kickback off the inputs. The replica
* collector and the tester's pin have different impedances, so a kick common
* to both inputs would become a differential error.
xm_pre_replica preamp_replica replica preamp_tail vss sg13_lv_nmos w=96u l=4u ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u $ 96/4 for 0.11% sigma, the largest share of the offset
xm_pre_iref preamp_iref iref preamp_tail vss sg13_lv_nmos w=96u l=4u ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u $ matched to xm_pre_replica
xr_pre_tail preamp_tail preamp_switch vss rppd w=1u l=85u $ 22 kohm
* The tail opens in mission mode, so the preamplifier and its loads draw nothing.
xm_pre_switch preamp_switch replica_on vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 0.3 kohm on, 1% of the tail resistor
xr_load_replica vdd preamp_replica vss rppd w=1u l=85u $ 22 kohm for a gain of 5.4 with the pair in saturation
xr_load_iref vdd preamp_iref vss rppd w=1u l=85u $ matched to xr_load_replica

* kickback capacitors
* They absorb the latch's kickback and keep the preamplifier's time constant
* near 17 ns, within the eight cycles that the FSM waits.
xc_pre_replica preamp_replica vss cap_cmim w=20u l=20u $ 600 fF
xc_pre_iref preamp_iref vss cap_cmim w=20u l=20u $ matched to xc_pre_replica

* StrongARM input pair and tail
* The weak tail keeps the pair's overdrive low, which raises the gain of the
* integration phase and cuts the latch devices' share of the offset.
xm_in_set drain_set preamp_replica tail vss sg13_lv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ 32/1, 0.06% sigma
xm_in_clear drain_clear preamp_iref tail vss sg13_lv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ matched to xm_in_set
xm_tail tail strobe vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/2, a weak tail

* cross-coupled latch
xm_latch_n_set latch_set latch_clear drain_set vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 8/1, long for matching
xm_latch_n_clear latch_clear latch_set drain_clear vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xm_latch_p_set latch_set latch_clear vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 8/1, long for matching
xm_latch_p_clear latch_clear latch_set vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* reset while strobe is low
xm_reset_latch_set latch_set strobe vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_reset_latch_clear latch_clear strobe vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_reset_drain_set drain_set strobe vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_reset_drain_clear drain_clear strobe vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* buffers
* Equal inverters load both latch nodes alike whatever the stored decision.
xm_set_p set latch_set vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_set_n set latch_set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_clear_p clear latch_clear vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_clear_n clear latch_clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NOR SR latch
* latch_set falls when V(replica) < V(iref) and sets held, which the reset phase keeps.
xm_held_p_clear held_stack clear vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_held_p_feedback held held_n held_stack vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_held_n_clear held clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_held_n_feedback held held_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_held_n_p_set held_n_stack set vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_held_n_p_feedback held_n held held_n_stack vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_held_n_n_set held_n set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_held_n_n_feedback held_n held vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SR latch cleared outside the search
* Without it a drawn cell, which keeps no nodeset, would rest at the SR latch's
* metastable point in mission mode and draw crossover current.
xm_reset_held_n held_n replica_on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ over twice the 0.9u that flips a held decision at ss, fully off in test mode

* output inverter
xm_out_p decision held_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_out_n decision held_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comparator
