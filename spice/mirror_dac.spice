.subckt mirror_dac pbias code3 code2 code1 code0 half_on replica_on base replica vdd vss
* gate drive
xinv_code3 code3_b code3 vdd vss inverter_dac
xinv_code2 code2_b code2 vdd vss inverter_dac
xinv_code1 code1_b code1 vdd vss inverter_dac
xinv_code0 code0_b code0 vdd vss inverter_dac
xinv_half_on half_on_b half_on vdd vss inverter_dac

* gate switches
xswitch_code3 pbias gate_code3 code3 code3_b vdd vss gate_switch
xswitch_code2 pbias gate_code2 code2 code2_b vdd vss gate_switch
xswitch_code1 pbias gate_code1 code1 code1_b vdd vss gate_switch
xswitch_code0 pbias gate_code0 code0 code0_b vdd vss gate_switch
xswitch_half_on pbias gate_half_on half_on half_on_b vdd vss gate_switch

* Each group is one device of unit fingers (w=2u l=1u, I_B/5 each). A wide device
* draws the mismatch of its whole area, as the sum of separate units would.
* base units
xmbase reference pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ 10 units, the base of the range (10.5 with the half unit)

* half unit, off during a comparison
xmhalf reference gate_half_on vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half a unit, w=1u

* binary units
xmbit0 reference gate_code0 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 unit
xmbit1 reference gate_code1 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 2 units
xmbit2 reference gate_code2 vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ 4 units
xmbit3 reference gate_code3 vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u $ 8 units, range 10.5 to 25.5 units for a span of 2.4
cwire_reference reference vss 20f

* reference device
xqref reference reference emitter_ref vss npn13G2 Nx=1 $ one unit at 72.5 uA, the density of each Q1 unit
xreref emitter_ref vss vss rppd w=1u l=5.0u $ 1.37 kohm, 8 times Q1's 172 ohm

* base filter
xrbase reference base vss rppd w=1u l=1.66u $ 500 ohm, so Q_rep's base current moves Q1 little between test and mission mode
xcbase base vss cap_cmim w=115u l=115u $ 20 pF, 10 ns against the 160 ns settling of a trim step

* replica in test mode
xqrep_0 replica base emitter_rep vss npn13G2 Nx=1 $ 4 units, M = 2 against I_REF, separate for mismatch
xqrep_1 replica base emitter_rep vss npn13G2 Nx=1
xqrep_2 replica base emitter_rep vss npn13G2 Nx=1
xqrep_3 replica base emitter_rep vss npn13G2 Nx=1
xrerep emitter_rep replica_source vss rppd w=2u l=2.30u $ 333 ohm, with the switch twice Q1's 172 ohm
* The emitter switch's on-resistance is part of the replica's degeneration.
xmrep_switch replica_source replica_on vss vss sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u $ 60u for about 10 ohm on, so its corner drift stays small
cwire_base base vss 20f
.ends mirror_dac

.subckt inverter_dac out in vdd vss
xmp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends inverter_dac

* on connects the unit gates to pbias, off pulls them to vdd
.subckt gate_switch pbias gate on on_b vdd vss
xmn pbias on gate vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp pbias on_b gate vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoff gate on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends gate_switch
