two_tone_half_step two tones of -40 dbm each at half the step, on the same tolerances
.include common/analog.inc
.param tone_dbm=-40 tone_count=2
.include common/two_tone.inc
.control
set num_threads=1
.include common/search.inc
let step = 0.5e-12
.include common/two_tone_window.inc
.endc
