core_collector q1 collector current and capacitance of the drawn core, mission mode at code 8
.include ../spice/choke.spice
.include ../spice/vbe_bias.spice
.include ../spice/vbe_bias_core.spice

* the core with its own generator at code 8, half unit on, replica off, LO and quad gates at rest
vsupply vdd 0 {vdd}
xbias pbias 0 vdd 0 vbe_bias
xcore collector rf_in emitter choke_end rf_p rf_n 0 0 0 0 if_p if_n pbias vdd 0 0 0 vdd 0 replica 0 vdd 0 ondrx24_core
xchoke emitter choke_end emitter_choke
cload_p if_p 0 0.3p
cload_n if_n 0 0.3p
rreplica vdd replica 333

* the quad inputs at the secondary's 0 V centre tap
rcentre_p rf_p 0 100k
rcentre_n rf_n 0 100k

* the source's 50 ohm on the input, and an ac probe in the collector feed
rrf rf_in 0 50
vprobe vdd collector dc 0 ac 1

.control
set num_threads=1
op
let current = 1000*i(vprobe)
echo "collector_current_ma = $&current"
ac lin 3 23g 25g
let admittance = -i(vprobe)
let capacitance = imag(admittance)/(2*pi*frequency)
meas ac collector_cap_f find capacitance at=24g
.endc
