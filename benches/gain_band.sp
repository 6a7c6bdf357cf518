gain_band conversion gain at 21, 24 and 27 ghz after the fused-code search
.include common/analog.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include common/search.inc
* The LO follows the RF 100 MHz below it, so the IF stays at 100 MHz.
foreach rf 21 24 27
  let rf_hz = $rf*1e9
  let lo_hz = rf_hz - 100e6
  alterparam rf_frequency = $&rf_hz
  alterparam lo_frequency = $&lo_hz
  reset
  save v(if_p) v(if_n)
  tran 1p 20n 0 1p
  wrdata if_{$rf}ghz.txt v(if_p) v(if_n)
  destroy
end
.endc
