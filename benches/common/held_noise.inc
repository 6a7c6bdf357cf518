* The source is held at T0 (290 K), against which the noise figure is defined.
* ngspice 45 takes a resistor's instance temp as that value plus TNOM in its
* noise, so the source gets a dtemp from the corner temperature instead.
* The instance temperature reads -273.15 once the last plot is destroyed, so
* an operating point comes first. It starts from the nodesets after a reset,
* since from the last point of a transient with the LO running Newton's
* method diverged at ss_cold.
reset
op
let corner_temp = @rrf[temp]
let source_dtemp = 16.85 - corner_temp
echo "noise_source $&corner_temp $&source_dtemp"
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
