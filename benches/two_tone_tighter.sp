two_tone_tighter two tones of -40 dbm each with tolerances a hundred times tighter and a quarter of the step
.include common/analog.inc
.param tone_dbm=-40 tone_count=2
.include common/two_tone.inc
.control
set num_threads=1
.include common/search.inc
* after the search's reset, which would drop them
option reltol=1e-6 vntol=10n abstol=0.01p
let step = 0.25e-12
.include common/two_tone_window.inc
.endc
