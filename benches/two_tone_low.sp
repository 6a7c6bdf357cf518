two_tone_low two tones of -40 dbm each at 24.10 and 24.11 ghz, mission mode at the fused code
.include common/analog.inc
.param tone_dbm=-40 tone_count=2
.include common/two_tone.inc
.control
set num_threads=1
.include common/search.inc
let step = 1e-12
.include common/two_tone_window.inc
.endc
