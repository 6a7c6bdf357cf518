core_quad_input held-on quad input capacitance of the drawn core at 24 ghz, which the icr design takes as part of c2
.include ../spice/choke.spice
.include ../spice/vbe_bias.spice
.include ../spice/vbe_bias_core.spice
.include ../spice/quad_bias.spice

* the core with the quad held through quad_hold 01 (lo_p gates on), LNA at code 8 in mission mode
vsupply vdd 0 {vdd}
xvbe pbias 0 vdd 0 vbe_bias
xbias pbias hold1 hold0 bias_p bias_n 0 vdd 0 quad_bias
xcore collector rf_in emitter choke_end rf_p rf_n lo_p lo_n bias_p bias_n if_p if_n pbias vdd 0 0 0 vdd 0 replica 0 vdd 0 ondrx24_core
xchoke emitter choke_end emitter_choke
rrf rf_in 0 50
vcollector vdd collector 0
rreplica vdd replica 333
rlo_p lo_p 0 50
rlo_n lo_n 0 50
cload_p if_p 0 0.3p
cload_n if_n 0 0.3p
vhold1 hold1 0 0
vhold0 hold0 0 {vdd}

* differential test current into the quad inputs at the secondary's 0 V centre tap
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
