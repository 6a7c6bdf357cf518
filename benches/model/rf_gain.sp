model rf_gain rf gain from the incident wave to the quad input with the quad held on, at the fused code
.include model_header.spice
.include model_cells.spice
.include ../common/analog.inc
.param rf_ac=2 lo_amp=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include ../common/search.inc

* hold 01, lo_p gates on
alterparam hold1=0
alterparam hold0=1
reset
save v(xdut.rf_p) v(xdut.rf_n)
ac lin 81 15g 35g
wrdata rf_gain_hold01.txt v(xdut.rf_p) v(xdut.rf_n)
destroy

* hold 10, lo_n gates on
alterparam hold1=1
alterparam hold0=0
reset
save v(xdut.rf_p) v(xdut.rf_n)
ac lin 81 15g 35g
wrdata rf_gain_hold10.txt v(xdut.rf_p) v(xdut.rf_n)
.endc
