noise dsb noise figure estimate from .noise with the quad held at each lo extreme
.include common/analog.inc
.param rf_ac=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include common/search.inc

* conversion gain that refers the if noise to the input
save v(if_p) v(if_n)
tran 1p 20n 0 1p
wrdata if.txt v(if_p) v(if_n)

.include common/held_noise.inc
.endc
