follower_loop: loop gain of the dac node follower that drives the base line
.include ../spice/choke.spice
.include ../spice/vbe_bias.spice
.include ../spice/mirror_dac.spice
.include ../spice/lna.spice
.param code=8 replica=1

vsupply vdd 0 {vdd}
xbias pbias 0 vdd 0 vbe_bias

* code and mode
vcode3 code3 0 {vdd*floor(code/8)}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 code0 0 {vdd*(code-2*floor(code/2))}
vhalf half_on 0 {vdd*(1-replica)}
vreplica replica_on 0 {vdd*replica}

* mirror opened between the dac node and the follower's gate
xmirror pbias code3 code2 code1 code0 half_on replica_on base replica reference follower_gate reference_base 0 vdd 0 mirror_dac_core
vprobe follower_gate reference dc 0 ac 0
iprobe 0 follower_gate dc 0 ac 0

* loads: q1 with its emitter network and source, the comparator's load on the replica
xlna collector rf_in emitter choke_end base 0 lna
xchoke emitter choke_end emitter_choke
rsource rf_in 0 50
vcollector collector 0 {vdd}
rreplica vdd replica 333

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(follower_gate) v(reference) i(vprobe)

foreach mode 1 0
  alterparam replica=$mode
  reset
  op
  * voltage injection
  alter @vprobe[acmag]=1
  alter @iprobe[acmag]=0
  ac dec 40 10k 10g
  let gain_voltage = -v(reference)/v(follower_gate)
  * current injection
  alter @vprobe[acmag]=0
  alter @iprobe[acmag]=1
  ac dec 40 10k 10g
  let gain_current = i(vprobe)/(1-i(vprobe))
  let loop = (ac1.gain_voltage*gain_current-1)/(ac1.gain_voltage+gain_current+2)
  wrdata follower_loop_mode$mode loop
  destroy all
end
.endc
.end
