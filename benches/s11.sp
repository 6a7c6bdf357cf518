s11 input reflection from 21 to 27 ghz after the fused-code search
.include common/analog.inc
.param rf_ac=2 lo_amp=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include common/search.inc
save v(rf_in)
ac lin 61 21g 27g
wrdata input.txt v(rf_in)
.endc
