rfgain rf gain at the quad input with the quad held on
.include common/analog.inc
.include ../spice/quad.spice
.include ../spice/if_load.spice
.param rf_ac=2 lo_amp=0

* held-on quad alone, driven by a differential test current
xprobe_vbe probe_pbias 0 vdd 0 vbe_bias
xprobe_bias probe_pbias probe_hold1 probe_hold0 probe_bias_p probe_bias_n 0 vdd 0 quad_bias
xprobe_quad probe_rf_p probe_rf_n 0 0 probe_bias_p probe_bias_n probe_mixer_p probe_mixer_n 0 quad
xprobe_if probe_mixer_p probe_mixer_n probe_if_p probe_if_n 0 if_load
cprobe_load_p probe_if_p 0 0.3p
cprobe_load_n probe_if_n 0 0.3p
vprobe_hold1 probe_hold1 0 0
vprobe_hold0 probe_hold0 0 {vdd}
iprobe probe_rf_n probe_rf_p dc 0 ac 1
rprobe_centre_p probe_rf_p 0 100k
rprobe_centre_n probe_rf_n 0 100k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include common/search.inc

* hold 01, lo_p gates on
alterparam hold1=0
alterparam hold0=1
reset
save v(xdut.rf_p) v(xdut.rf_n) v(probe_rf_p) v(probe_rf_n)
ac lin 81 15g 35g
wrdata gain_hold01.txt v(xdut.rf_p) v(xdut.rf_n)
let impedance_real = real(v(probe_rf_p) - v(probe_rf_n))
let impedance_imag = imag(v(probe_rf_p) - v(probe_rf_n))
meas ac held_zin_real_ohm find impedance_real at=24g
meas ac held_zin_imag_ohm find impedance_imag at=24g
destroy

* hold 10, lo_n gates on
alterparam hold1=1
alterparam hold0=0
reset
save v(xdut.rf_p) v(xdut.rf_n)
ac lin 81 15g 35g
wrdata gain_hold10.txt v(xdut.rf_p) v(xdut.rf_n)
.endc
