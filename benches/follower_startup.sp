follower_startup: lna current after fast and slow supply ramps, through the generator, dac and follower
.include ../spice/choke.spice
.include ../spice/vbe_bias.spice
.include ../spice/mirror_dac.spice
.include ../spice/lna.spice
.param ramp=10n start_level=0

vramp supply 0 pwl(0 {start_level*vdd} {ramp} {vdd})
rsupply supply vdd 10
xbias pbias 0 vdd 0 vbe_bias

* mission mode at code 8
vcode3 code3 0 {vdd}
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vhalf half_on vdd 0
vreplica replica_on 0 0
xmirror pbias code3 code2 code1 code0 half_on replica_on base replica reference reference_base 0 vdd 0 mirror_dac

* q1 with its emitter network, source and collector feed
xlna collector rf_in emitter choke_end base 0 lna
xchoke emitter choke_end emitter_choke
rsource rf_in 0 50
rcollector vdd collector 50
rreplica vdd replica 333

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(choke_end)

* operating point at the full supply
alterparam start_level=1
reset
op
let final = v(choke_end)
let emitter_mv = 1000*final
print emitter_mv

* A dead mirror never reaches 98% of its operating point, so these
* measures then fail and void the run.

* fast ramp
alterparam start_level=0
alterparam ramp=10n
reset
tran 2n 12u 0 20n
let emitter_voltage = v(choke_end)
let share = emitter_voltage/op1.final
meas tran reach_fast when share=0.98 rise=1
let reach_fast_us = reach_fast/1u
print reach_fast_us
wrdata follower_startup_fast.txt emitter_voltage

* slow ramp
alterparam ramp=5u
reset
tran 2n 17u 0 20n
let emitter_voltage = v(choke_end)
let share = emitter_voltage/op1.final
meas tran reach_slow when share=0.98 rise=1
let reach_slow_us = reach_slow/1u
print reach_slow_us
wrdata follower_startup_slow.txt emitter_voltage
.endc
.end
