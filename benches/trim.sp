trim search on the transistor comparator, one short transient per bit
.include common/analog.inc
.param lo_amp=0 rf_on=0 strobe_at=161n
.control
set num_threads=1

* The reference is read before mission mode, where the iref pin is open.
let reference_current = @iref[dc]

* one transient per bit from the msb, half unit off, replica on
alterparam half=0
alterparam replica=1
let code = 0
let previous = 0
let bit = 8
while bit gt 0
  let trial = code + bit
  let apply = trial
  let apply_previous = previous
  .include common/apply_code.inc
  reset
  save v(decision)
  tran 0.5n 200n
  meas tran decision_level find v(decision) at=195n
  if decision_level lt 0.6
    let code = trial
  end
  let previous = trial
  destroy
  let bit = floor(bit/2)
end
echo "trim_code = $&code"

* mission mode at the trimmed code, then at mid-scale
let code_before = previous
.include common/mission_current.inc
let signed_error = 100*(collector_current/(2*reference_current) - 1)
let error = abs(signed_error)
let current = 1000*collector_current
echo "lna_current_ma = $&current"
echo "error_pct = $&error"
echo "signed_error_pct = $&signed_error"
let code_before = code
let code = 8
.include common/mission_current.inc
let error = 100*abs(collector_current/(2*reference_current) - 1)
echo "untrimmed_error_pct = $&error"
.endc
