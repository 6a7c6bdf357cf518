receiver whole circuit trimmed by its fsm with rf off, fused in mission mode, then receiving 24.0 ghz
.include ../spice/ondrx24.spice
.include common/reference.inc
.param rf_dbm=-40 reference={reference_nominal*iref_skew}

* tester timing
* The search ends near 1.23 us. Mission mode then settles for 400 ns, since
* the DAC's sink opens with test mode and moves pbias. Q1's current is averaged
* over two clock periods, and the tone runs for 20 ns. Where standby_fall is
* above zero, standby is high from the start until then, test mode rises in
* standby, and the search waits 128 cycles after the fall.
.param standby_fall=0
.param standby_level={standby_fall > 0 ? vdd : 0} standby_end={max(standby_fall, 1n)}
.param release_at={1.28u + (standby_fall > 0 ? standby_fall + 2.56u : 0)}
.param current_from={release_at+400n} rf_start={current_from+40n} stop_at={rf_start+20n}
.csparam reference_current={reference}
.csparam release_at={release_at}
.csparam current_from={current_from}
.csparam rf_start={rf_start}
.csparam stop_at={stop_at}

* supply and tester reference, opened when test mode ends
vsupply vdd 0 {vdd}
iref iref 0 pwl(0 {reference} {release_at} {reference} {release_at+1n} 0)

* device under test
* The macro's two halves as the top joins them, with a zero-volt source in
* the ICR's feed that gives Q1's collector current, which the top ties to vdd.
xanalog rf_in lo_p lo_n if_p if_n iref hold1 hold0 code3 code2 code1 code0 half_on replica_on strobe decision
+ standby icr_supply vdd 0 ondrx24_analog
xlogic clk rst_n test_mode standby decision fuse3 fuse2 fuse1 fuse0 code3 code2 code1 code0 half_on replica_on strobe
+ trim3 trim2 trim1 trim0 trim_done vdd 0 trim_logic
vcollector_sense vdd icr_supply 0
cload_p if_p 0 0.3p
cload_n if_n 0 0.3p
ctrim3 trim3 0 10f
ctrim2 trim2 0 10f
ctrim1 trim1 0 10f
ctrim0 trim0 0 10f
ctrim_done trim_done 0 10f

* tester logic, 50 mhz clock, reset released at 40 ns, test mode from 80 ns to release_at
vclk clk_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clk_source clk 50
vreset reset_source 0 pwl(0 0 40n 0 40.1n {vdd})
rreset reset_source rst_n 200
vtest test_source 0 pwl(0 0 80n 0 80.1n {vdd} {release_at} {vdd} {release_at+100p} 0)
rtest test_source test_mode 200
vstandby standby_source 0 pwl(0 {standby_level} {standby_end} {standby_level} {standby_end+100p} 0)
rstandby standby_source standby 200
vhold hold_source 0 0
rhold1 hold_source hold1 200
rhold0 hold_source hold0 200

* tester fuse register
* The tester latches trim_code 2 ns after trim_done rises, since the FSM
* changes both on one clock edge, and drives the fuse pins from then on.
atester_input [%vd(trim3 0) %vd(trim2 0) %vd(trim1 0) %vd(trim0 0) %vd(trim_done 0)]
+ [trim3_d trim2_d trim1_d trim0_d trim_done_d] tester_input
.model tester_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
atester_strobe trim_done_d fuse_strobe_d tester_strobe
.model tester_strobe d_buffer rise_delay=2n fall_delay=2n
afuse3 trim3_d fuse_strobe_d null null fuse3_d null tester_register
afuse2 trim2_d fuse_strobe_d null null fuse2_d null tester_register
afuse1 trim1_d fuse_strobe_d null null fuse1_d null tester_register
afuse0 trim0_d fuse_strobe_d null null fuse0_d null tester_register
.model tester_register d_dff clk_delay=100p ic=0
atester_output [fuse3_d fuse2_d fuse1_d fuse0_d] [fuse3_source fuse2_source fuse1_source fuse0_source] tester_output
.model tester_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
rfuse3 fuse3_source fuse3 200
rfuse2 fuse2_source fuse2 200
rfuse1 fuse1_source fuse1 200
rfuse0 fuse0_source fuse0 200

* rf from 50 ohm and lo from 50 ohm per side, both from rf_start
vrf rf_source 0 sin(0 {2*sqrt(0.1*10**(rf_dbm/10))} 24g {rf_start})
rrf rf_source rf_in 50
vlo_p lo_p_source 0 sin(0 0.4 23.9g {rf_start})
vlo_n lo_n_source 0 sin(0 -0.4 23.9g {rf_start})
rlo_p lo_p_source lo_p 50
rlo_n lo_n_source lo_n 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(trim3) v(trim2) v(trim1) v(trim0) v(trim_done) v(fuse3) v(fuse2) v(fuse1) v(fuse0)
save i(vcollector_sense)
tran 1n $&stop_at

* A failed meas leaves its vector as it was, so each one starts from -1
* and the run stops without figures when one finds nothing.

* trim_done rises before the code is read, 5 ns before test mode ends
let read_at = release_at - 5n
let done_at = -1
meas tran done_at when v(trim_done)=0.6 rise=1
let done_level = -1
meas tran done_level find v(trim_done) at=$&read_at
if done_at lt 0 or done_at gt read_at or done_level lt 0.6
  echo "error: trim_done did not rise before the code was read"
  quit 1
end
let code = 0
let fuse = 0
let weight = 8
foreach bit 3 2 1 0
  let bit_level = -1
  meas tran bit_level find v(trim$bit) at=$&read_at
  let fuse_level = -1
  meas tran fuse_level find v(fuse$bit) at=$&current_from
  if bit_level lt 0 or fuse_level lt 0
    echo "error: trim_code or fuse_code bit $bit not read"
    quit 1
  end
  if bit_level gt 0.6
    let code = code + weight
  end
  if fuse_level gt 0.6
    let fuse = fuse + weight
  end
  let weight = weight/2
end
if fuse ne code
  echo "error: fuse_code $&fuse differs from trim_code $&code"
  quit 1
end
let done = done_level gt 0.6
echo "trim_code = $&code"
echo "trim_done = $&done"
echo "fuse_code = $&fuse"

* q1 collector current in mission mode against twice the reference
let collector_current = i(vcollector_sense)
let lna_current = -1
meas tran lna_current avg collector_current from=$&current_from to=$&rf_start
if lna_current le 0
  echo "error: lna current not measured"
  quit 1
end
let current = 1000*lna_current
let error = 100*abs(lna_current/(2*reference_current) - 1)
echo "lna_current_ma = $&current"
echo "lna_error_pct = $&error"

wrdata if.txt v(if_p) v(if_n)
.endc
