.subckt vbe_bias pbias vdd vss
xcore pbias pbias vdd vss vbe_bias_core
.ends vbe_bias

* The core keeps the amplifier output apart from the mirror gates so that
* the loop bench can open the loop there. The generator above joins them.
.subckt vbe_bias_core drive pbias vdd vss
* pmos mirror
xmirror_resistor resistor pbias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ the contract copy, I_B of 20 uA into R_B
xmirror_diode diode pbias vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ a quarter of I_B into Q_B, which lowers V_BE for 0.28 V of headroom at ss_cold

* vbe and r
xq_b diode diode vss vss npn13G2 Nx=1 $ one unit
xr_b resistor vss vss rppd w=1u l=138u $ 36 kohm, V_BE of Q_B over R_B gives 20 uA

* ota
xinput_resistor load resistor tail vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4/1 for a low offset against V_BE
xinput_diode drive diode tail vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched to xinput_resistor
xload_diode load load vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/1 mirror load
xload_output drive load vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to xload_diode
xtail tail tail_bias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2/2, 4 uA of tail from the pbias copy
xtail_copy tail_bias pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ w=2u, a fifth of I_B for the tail
xtail_diode tail_bias tail_bias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to xtail

* compensation
xc_compensation pbias vdd cap_cmim w=40u l=40u $ 2.4 pF on pbias, the dominant pole, 75 deg or more at every corner

* The long pull-up keeps the kick device on until the tail mirror carries
* current. Running, it draws under 1 uA and the kick device is off.
xstart_pullup start vss vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ 0.3/20, under 1 uA once running
xstart_sense start tail_bias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copies the tail current to turn the kick off
xstart_kick pbias start vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.5/1 pulls pbias down until current flows

* wiring
cwire_pbias pbias vss 5f
cwire_resistor resistor vss 3f
cwire_diode diode vss 3f
.ends vbe_bias_core
