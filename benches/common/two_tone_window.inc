* settled window of one exact period of the tones
* The bias is still settling long after a start from the operating point with
* the LO and RF on. At ss_hot the gain still falls with a time constant near
* 120 ns after 300 ns, so only the 100 ns after the first 500 ns are stored. A
* deck sets the time step in the vector step before this file.
echo "tone_dbm = $&tone_dbm"
echo "tone_count = $&tone_count"
* uniform step
* Steps that ngspice's truncation control cut short moved the products at
* ss_cold by up to 3.6 dB, so trtol lifts that control and every step is the
* deck's step. The options follow the search's last reset, which would drop them.
option reltol=1e-5 vntol=0.1u abstol=0.1p trtol=1e6
let settle = 500e-9
let stop = settle + 100e-9
save v(if_p) v(if_n)
tran $&step $&stop $&settle $&step
set wr_singlescale
set wr_vecnames
wrdata two_tone.txt v(if_p) v(if_n)
