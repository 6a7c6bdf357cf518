.subckt mirror_dac pbias code3 code2 code1 code0 half_on replica_on base replica reference reference_base standby vdd vss
xcore pbias code3 code2 code1 code0 half_on replica_on base replica reference reference reference_base standby vdd vss mirror_dac_core
.ends mirror_dac

* The core keeps the DAC node apart from the follower's gate so that the loop
* bench can open the loop there. The mirror above joins them and brings the
* DAC node and the follower's output out, so that the level above can give
* them nodesets that hold for the extracted core too.
.subckt mirror_dac_core pbias code3 code2 code1 code0 half_on replica_on base replica reference follower_gate reference_base standby vdd vss
* code inverses
xinv_code3 code3_b code3 vdd vss inverter_dac
xinv_code2 code2_b code2 vdd vss inverter_dac
xinv_code1 code1_b code1 vdd vss inverter_dac
xinv_code0 code0_b code0 vdd vss inverter_dac
xinv_half_on half_on_b half_on vdd vss inverter_dac

* Every unit's gate stays on pbias, and a code bit steers its group's current
* to the DAC node or to the sink. A code step then moves only the groups'
* drains, which the PMOS switches hold near one voltage, and no gate on pbias.
* Each group is one device of unit fingers (w=2.4u l=1u, 4.8 uA each at the
* pbias density). A unit of 1.5 times the former 1.55 um gave 3% less than
* 1.5 times its current against the generator's 5 um mirror and moved the
* range's thresholds up by 0.8 code, so the unit is 2.4 um. A wide device draws the mismatch of its whole area, as the
* sum of separate units would.
* base units
xmbase reference pbias vdd vdd sg13_lv_pmos w=33.6u l=1u ng=14 as=6.35p ad=5.88p ps=56.5u pd=51u $ 14 units
xmbase_half reference pbias vdd vdd sg13_lv_pmos w=1.2u l=1u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u $ and half a unit, a base of 14.5 that centres codes 1 to 14 on the spread of 1.23 and the reference's 1.15/0.85

* half unit, off during a comparison
xmhalf drain_half_on pbias vdd vdd sg13_lv_pmos w=1.2u l=1u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u $ half a unit

* binary units
xmbit0 drain_code0 pbias vdd vdd sg13_lv_pmos w=2.4u l=1u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u $ 1 unit
xmbit1 drain_code1 pbias vdd vdd sg13_lv_pmos w=4.8u l=1u ng=2 as=1.39p ad=0.91p ps=10.7u pd=5.96u $ 2 units
xmbit2 drain_code2 pbias vdd vdd sg13_lv_pmos w=9.6u l=1u ng=4 as=2.5p ad=1.83p ps=17.5u pd=12u $ 4 units
xmbit3 drain_code3 pbias vdd vdd sg13_lv_pmos w=19.2u l=1u ng=8 as=4.32p ad=3.65p ps=28.2u pd=24u $ 8 units

* steering switches
* Both switches of a pair are PMOS with 0.75 um per unit, so every group's
* drain sits about one V_SG above ground whichever way it steers.
xon_half_on reference half_on_b drain_half_on vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ the smallest switch, for half a unit
xoff_half_on sink half_on drain_half_on vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xon_code0 reference code0_b drain_code0 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.26p ad=0.26p ps=2.18u pd=2.18u $ 1 unit
xoff_code0 sink code0 drain_code0 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.26p ad=0.26p ps=2.18u pd=2.18u
xon_code1 reference code1_b drain_code1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 2 units
xoff_code1 sink code1 drain_code1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xon_code2 reference code2_b drain_code2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 4 units
xoff_code2 sink code2 drain_code2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xon_code3 reference code3_b drain_code3 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 8 units
xoff_code3 sink code3 drain_code3 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* sink, open in mission mode
* The groups steered off draw no current in mission mode, since their drains
* rise to vdd with the sink open.
xmsink sink replica_on vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 15.5 units at most, with under 30 mV across it

* reference device
* Q_ref's collector is the DAC node and a PMOS follower from it drives the
* base line, so the DAC's drains sit one V_SG below the base line and stay in
* saturation down to 1.08 V.
xqref reference reference_base emitter_ref vss npn13G2 Nx=1 $ one unit at 109 uA, the density of each Q1 unit
xreref_0 emitter_ref reference_string_1 vss rppd w=4u l=4.63u $ R_E unit, 318 ohm at 4 um width for a 0.5% sigma, six steps of two in parallel, 954 ohm for eight times Q1's branch
xreref_1 emitter_ref reference_string_1 vss rppd w=4u l=4.63u
xreref_2 reference_string_1 reference_string_2 vss rppd w=4u l=4.63u
xreref_3 reference_string_1 reference_string_2 vss rppd w=4u l=4.63u
xreref_4 reference_string_2 reference_string_3 vss rppd w=4u l=4.63u
xreref_5 reference_string_2 reference_string_3 vss rppd w=4u l=4.63u
xreref_6 reference_string_3 reference_string_4 vss rppd w=4u l=4.63u
xreref_7 reference_string_3 reference_string_4 vss rppd w=4u l=4.63u
xreref_8 reference_string_4 reference_string_5 vss rppd w=4u l=4.63u
xreref_9 reference_string_4 reference_string_5 vss rppd w=4u l=4.63u
xreref_10 reference_string_5 vss vss rppd w=4u l=4.63u
xreref_11 reference_string_5 vss vss rppd w=4u l=4.63u

* follower
xmfollower vss follower_gate reference_base reference_base sg13_lv_pmos w=20u l=0.5u ng=4 as=4.5p ad=4.5p ps=29.8u pd=29.8u $ own well, near threshold at 20 uA
xmpullup reference_base pbias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 20 uA, charges the 22 pF of the base line 50 mV within 60 ns of a code step
xbase_off reference_base standby vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ empties the base line in standby, when the follower alone would leave it near a threshold

* base filter
xrbase reference_base base vss rppd w=2u l=1.66u $ 250 ohm, so Q_rep's base current moves Q1 little between test and mission mode
xcbase base vss cap_cmim w=115u l=115u $ 20 pF, 5 ns against the 160 ns settling of a trim step

* replica in test mode
xqrep_0 replica base emitter_rep vss npn13G2 Nx=1 $ 8 units, M = 1 against I_REF, for a 5% area ratio sigma against Q1's eight
xqrep_1 replica base emitter_rep vss npn13G2 Nx=1
xqrep_2 replica base emitter_rep vss npn13G2 Nx=1
xqrep_3 replica base emitter_rep vss npn13G2 Nx=1
xqrep_4 replica base emitter_rep vss npn13G2 Nx=1
xqrep_5 replica base emitter_rep vss npn13G2 Nx=1
xqrep_6 replica base emitter_rep vss npn13G2 Nx=1
xqrep_7 replica base emitter_rep vss npn13G2 Nx=1

* Q_rep's degeneration is four R_E units in parallel and a share of eight
* in parallel in series with them, 119 ohm against Q1's three units and the
* choke's 14 ohm. An even count of each keeps the drawn row mirror-symmetric,
* and the share is set from the mean errors over mismatch at the two ends of
* the range (Trim over mismatch, Results).
xrerep_0 emitter_rep replica_share vss rppd w=4u l=4.63u $ four in parallel, 79.5 ohm
xrerep_1 emitter_rep replica_share vss rppd w=4u l=4.63u
xrerep_2 emitter_rep replica_share vss rppd w=4u l=4.63u
xrerep_3 emitter_rep replica_share vss rppd w=4u l=4.63u
xrerep_share_0 replica_share replica_source vss rppd w=4u l=4.63u $ eight in parallel, 39.8 ohm
xrerep_share_1 replica_share replica_source vss rppd w=4u l=4.63u
xrerep_share_2 replica_share replica_source vss rppd w=4u l=4.63u
xrerep_share_3 replica_share replica_source vss rppd w=4u l=4.63u
xrerep_share_4 replica_share replica_source vss rppd w=4u l=4.63u
xrerep_share_5 replica_share replica_source vss rppd w=4u l=4.63u
xrerep_share_6 replica_share replica_source vss rppd w=4u l=4.63u
xrerep_share_7 replica_share replica_source vss rppd w=4u l=4.63u
xmrep_switch replica_source replica_on vss vss sg13_lv_nmos w=480u l=0.13u ng=48 as=91.2p ad=86.4p ps=604.8u pd=576u $ about 1.3 ohm on, so its drift over the corners stays under 0.5% of the branch

* emitter hold in mission mode
* With its switch open Q_rep's emitter would float and leave some mismatch
* samples without a transient, so a PMOS holds it at vdd and Q_rep off.
xmrep_hold replica_source replica_on hold_feed vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ carries no current, off in test mode
* In standby the base line is at vss, and a held emitter would leak through
* the open 480 um switch and reverse-bias Q_rep's emitter junction by the
* whole supply, so the hold opens and the emitter falls to vss.
xmrep_hold_standby hold_feed standby vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xmrep_hold, in series with it

* starting point
* The follower loop has high gain, and an operating point started from zero
* wanders into the HBTs' self-heating stall at some corners.
.nodeset v(reference_base)=0.9 v(reference)=0.5 v(base)=0.9
.ends mirror_dac_core

.subckt inverter_dac out in vdd vss
xmp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends inverter_dac
