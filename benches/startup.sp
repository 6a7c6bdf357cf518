startup: bias current after fast and slow supply ramps
.include spice/vbe_bias.spice
.param ramp=10n start_level=0

vramp supply 0 pwl(0 {start_level*vdd} {ramp} {vdd})
rsupply supply vdd 10
xbias pbias 0 vdd 0 vbe_bias

* loads of the other blocks on pbias
xdac dac pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=36 as=0.68p ad=0.68p ps=4.68u pd=4.68u
rdac dac 0 1k
cwire pbias 0 10f

* next stage: a copy of the bias current into a diode-connected hbt
xnext next pbias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
vsense next collector 0
xq_next collector collector 0 0 npn13G2 Nx=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsense)

* operating point at the full supply
alterparam start_level=1
reset
op
let final = i(vsense)
let ib_ua = final/1u
print ib_ua

* A dead generator never reaches 98% of its operating point, so these
* measures then fail and void the run.

* fast ramp
* Without the node shunt, the trapezoidal rule stopped with 'timestep too
* small' at the load HBT at ss_cold, so this ramp integrates with Gear. The
* option goes after the reset, which would drop it.
alterparam start_level=0
alterparam ramp=10n
reset
option method=gear
tran 2n 12u 0 20n
let copy_current = i(vsense)
let share = copy_current/op1.final
meas tran reach_fast when share=0.98 rise=1
let reach_fast_us = reach_fast/1u
print reach_fast_us
wrdata startup_fast.txt copy_current

* slow ramp
alterparam ramp=5u
reset
tran 2n 17u 0 20n
let copy_current = i(vsense)
let share = copy_current/op1.final
meas tran reach_slow when share=0.98 rise=1
let reach_slow_us = reach_slow/1u
print reach_slow_us
wrdata startup_slow.txt copy_current
.endc
.end
