model levels whole chain at 24.0 ghz and one level, ngspice -D level=40 for -40 dbm, at the fused code
.include model_header.spice
.include model_cells.spice
.include ../common/analog.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include ../common/search.inc
alterparam rf_dbm = -$level
reset
* the stages too, for make compression-stages
save v(if_p) v(if_n) i(vrf) v(xdut.collector) v(xdut.rf_p) v(xdut.rf_n)
tran 1p 16n 0 1p
wrdata levels_minus$level v(if_p) v(if_n) i(vrf) v(xdut.collector) v(xdut.rf_p) v(xdut.rf_n)
.endc
