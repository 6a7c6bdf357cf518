trim search on the transistor comparator, one short transient per bit
.include common/analog.inc
.param lo_amp=0 rf_on=0 strobe_at=161n
.control
set num_threads=1

* The reference is read before mission mode, where the iref pin is open.
let reference_current = @iref[dc]

.include common/comparator_search.inc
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
