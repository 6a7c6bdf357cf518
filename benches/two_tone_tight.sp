two_tone_tight two tones of -40 dbm each with tolerances ten times tighter and half the step
.include common/analog.inc
.param tone_dbm=-40 tone_count=2
.include common/two_tone.inc
.control
set num_threads=1
.include common/search.inc
* after the search's reset, which would drop them
option reltol=1e-5 vntol=0.1u abstol=0.1p
let step = 0.5e-12
.include common/two_tone_window.inc
.endc
