collector_cap q1 collector capacitance at 24 ghz, which the icr design takes as part of c1
.include ../spice/lna.spice

* q1 biased at its 0.58 ma through a one-unit reference, as in the mirror
vsupply vdd 0 {vdd}
ireference vdd reference 72.5u
xqreference reference reference reference_emitter 0 npn13G2 Nx=1
rreference reference_emitter 0 1431
rbase reference base 1k
xlna collector rf_in emitter choke_end base 0 lna
xchoke emitter choke_end coil l=1.4n

* the source's 50 ohm on rf_in, and an ac probe in the collector feed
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
