quad_input_cap held-on quad input capacitance at 24 ghz, which the icr design takes as part of c2
.include ../spice/vbe_bias.spice
.include ../spice/quad_bias.spice
.include ../spice/quad.spice
.include ../spice/if_load.spice

* the quad held through quad_hold 01 (lo_p gates on) with its bias and IF
* load, as the rfgain bench's probe, driven by a differential test current
vsupply vdd 0 {vdd}
xvbe pbias vdd 0 vbe_bias
xbias pbias hold1 hold0 bias_p bias_n vdd 0 quad_bias
xquad rf_p rf_n 0 0 bias_p bias_n mixer_p mixer_n 0 quad
xif mixer_p mixer_n if_p if_n 0 if_load
cload_p if_p 0 0.3p
cload_n if_n 0 0.3p
vhold1 hold1 0 0
vhold0 hold0 0 {vdd}
iprobe rf_n rf_p dc 0 ac 1
rcentre_p rf_p 0 100k
rcentre_n rf_n 0 100k

.control
set num_threads=1
ac lin 3 23g 25g
let admittance = 1/(v(rf_p) - v(rf_n))
let capacitance = imag(admittance)/(2*pi*frequency)
let resistance = 1/real(admittance)
meas ac quad_input_cap_f find capacitance at=24g
meas ac quad_input_res_ohm find resistance at=24g
.endc
