receiver whole circuit trimmed by its fsm with rf off, then receiving 24.0 ghz
.include ../spice/ondrx24.spice
.param rf_dbm=-40 rf_start=1.05u

* supply and tester reference
vsupply vdd 0 {vdd}
iref iref 0 {0.29m*iref_skew}

* device under test
xdut rf_in lo_p lo_n if_p if_n iref clk rst_n test_mode fuse3 fuse2 fuse1 fuse0 hold1 hold0
+ trim3 trim2 trim1 trim0 trim_done vdd 0 ondrx24
cload_p if_p 0 0.3p
cload_n if_n 0 0.3p
ctrim3 trim3 0 10f
ctrim2 trim2 0 10f
ctrim1 trim1 0 10f
ctrim0 trim0 0 10f
ctrim_done trim_done 0 10f

* tester logic, 50 mhz clock, reset released at 40 ns, test mode raised at 80 ns
vclk clk_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clk_source clk 50
vreset reset_source 0 pwl(0 0 40n 0 40.1n {vdd})
rreset reset_source rst_n 200
vtest test_source 0 pwl(0 0 80n 0 80.1n {vdd})
rtest test_source test_mode 200
vfuse fuse_source 0 0
rfuse3 fuse_source fuse3 200
rfuse2 fuse_source fuse2 200
rfuse1 fuse_source fuse1 200
rfuse0 fuse_source fuse0 200
vhold hold_source 0 0
rhold1 hold_source hold1 200
rhold0 hold_source hold0 200

* rf from 50 ohm and lo from 50 ohm per side, both from rf_start
vrf rf_source 0 sin(0 {2*sqrt(0.1*10**(rf_dbm/10))} 24g {rf_start})
rrf rf_source rf_coupled 50
crf rf_coupled rf_in 20p
vlo_p lo_p_source 0 sin(0 0.4 23.9g {rf_start})
vlo_n lo_n_source 0 sin(0 -0.4 23.9g {rf_start})
rlo_p lo_p_source lo_p 50
rlo_n lo_n_source lo_n 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(trim3) v(trim2) v(trim1) v(trim0) v(trim_done)
tran 1n 1.07u
meas tran done_level find v(trim_done) at=1.04u
let code = 0
let weight = 8
foreach bit 3 2 1 0
  meas tran bit_level find v(trim$bit) at=1.04u
  if bit_level gt 0.6
    let code = code + weight
  end
  let weight = weight/2
end
echo "trim_code = $&code"
let done = done_level gt 0.6
echo "trim_done = $&done"
wrdata if.txt v(if_p) v(if_n)
.endc
