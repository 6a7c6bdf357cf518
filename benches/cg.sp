cg conversion gain at 24.0 ghz after the fused-code search
.include common/analog.inc
.control
set num_threads=1
.include common/search.inc
save v(if_p) v(if_n)
tran 1p 20n 0 1p
set wr_singlescale
set wr_vecnames
wrdata if.txt v(if_p) v(if_n)
.endc
