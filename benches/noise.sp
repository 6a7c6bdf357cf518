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

* The source is held at T0 (290 K), against which the noise figure is defined.
* ngspice 45 takes a resistor's instance temp as that value plus TNOM in its
* noise, so the source gets a dtemp from the corner temperature instead.
let source_dtemp = 16.85 - @rrf[temp]
alterparam source_dtemp = $&source_dtemp
destroy all

* ngspice has no periodic noise analysis, so the quad is held at each lo extreme with the lo at rest
alterparam lo_amp=0
alterparam hold1=0
alterparam hold0=1
reset
noise v(xdut.rf_p,xdut.rf_n) vrf lin 3 23.9g 24.1g
setplot noise1
wrdata rf_hold01.txt inoise_spectrum
destroy all
noise v(if_p,if_n) vrf lin 3 90meg 110meg
setplot noise1
wrdata if_hold01.txt onoise_spectrum
destroy all
alterparam hold1=1
alterparam hold0=0
reset
noise v(xdut.rf_p,xdut.rf_n) vrf lin 3 23.9g 24.1g
setplot noise1
wrdata rf_hold10.txt inoise_spectrum
destroy all
noise v(if_p,if_n) vrf lin 3 90meg 110meg
setplot noise1
wrdata if_hold10.txt onoise_spectrum
.endc
