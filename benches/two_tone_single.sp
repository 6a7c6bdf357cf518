two_tone_single the first tone alone at -40 dbm, for the residue of the bias in the im3 bins
.include common/analog.inc
.param tone_dbm=-40 tone_count=1
.include common/two_tone.inc
.control
set num_threads=1
.include common/search.inc
let step = 1e-12
.include common/two_tone_window.inc
.endc
