* The core keeps the amplifier output apart from the mirror gates so that
* the loop bench can open the loop there. The generator above joins them and
* gives the branch nodes, which are ports for it, their starting point.
*
* Each branch carries V_BE/R_1 and a delta-V_BE/R_0 share, because the
* amplifier holds both branch nodes at one voltage and the two R_1 then carry
* equal currents. The two shares cancel their drifts, the rppd's included,
* so I_B moves only with the sheet resistance.
.subckt vbe_bias_core drive pbias diode resistor standby vdd vss
* pmos mirror
xmirror_resistor resistor pbias vdd vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 10 uA per branch, the density of every pbias copy
xmirror_diode diode pbias vdd vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ matched to xmirror_resistor

* vbe branch
xq_a diode diode vss vss npn13G2 Nx=1 $ one unit
xr1_diode diode vss vss rppd w=1u l=454u $ 117 kohm, V_BE/R_1 is 62% of the branch at 27 C for zero drift

* delta-vbe branch
xr0 resistor ptat vss rppd w=1u l=57u $ 14.8 kohm across the 54 mV of an 8:1 pair
xq_b0 ptat ptat vss vss npn13G2 Nx=1 $ eight separate units against xq_a
xq_b1 ptat ptat vss vss npn13G2 Nx=1
xq_b2 ptat ptat vss vss npn13G2 Nx=1
xq_b3 ptat ptat vss vss npn13G2 Nx=1
xq_b4 ptat ptat vss vss npn13G2 Nx=1
xq_b5 ptat ptat vss vss npn13G2 Nx=1
xq_b6 ptat ptat vss vss npn13G2 Nx=1
xq_b7 ptat ptat vss vss npn13G2 Nx=1
xr1_resistor resistor vss vss rppd w=1u l=454u $ matched to xr1_diode

* ota
xinput_resistor load resistor tail vss sg13_lv_nmos w=8u l=2u ng=2 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 8/2, 1.2 mV offset sigma against the 54 mV of delta-V_BE
xinput_diode drive diode tail vss sg13_lv_nmos w=8u l=2u ng=2 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ matched to xinput_resistor
xload_diode load load vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/1 mirror load
xload_output drive load vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to xload_diode
xtail tail tail_bias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2/2, 4 uA of tail from the pbias copy
xtail_copy tail_bias pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ w=2u, 4 uA for the tail
xtail_diode tail_bias tail_bias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to xtail

* compensation
xc_compensation pbias vdd cap_cmim w=40u l=40u $ 2.4 pF on pbias, the dominant pole

* start-up
* The generator can also rest with both nodes well below V_BE, where the two
* R_1 carry all the current and the amplifier sees no difference. The kick
* pulls pbias down until Q_a conducts, which an HBT of its size senses.
xstart_pullup start standby vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ 0.3/20, under 1 uA once running, off in standby
xstart_sense start diode vss vss npn13G2 Nx=1 $ draws as Q_a does, so the kick is off once Q_a conducts
xstart_kick pbias start vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ 0.3/2, a gentle pull so that the branches overshoot little

* standby
* In standby Q_a carries nothing, so the start-up would kick pbias down
* against its pull-up. The hold keeps the kick off until standby falls.
xstart_hold start standby vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ the smallest switch, the pull-up is off
xstandby_inverter_p awake standby vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum inverter
xstandby_inverter_n awake standby vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpbias_off pbias awake vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ takes pbias to vdd, so every copy, the tail and the follower's pull-up carry nothing
.ends vbe_bias_core
