* settled window of one exact period of the tones
* The bias is still settling long after a start from the operating point with
* the LO and RF on. At ss_hot the gain still falls with a time constant near
* 120 ns after 300 ns, so only the 100 ns after the first 500 ns are stored. A
* deck sets the time step in the vector step before this file.
echo "tone_dbm = $&tone_dbm"
echo "tone_count = $&tone_count"
let settle = 500e-9
let stop = settle + 100e-9
save v(if_p) v(if_n)
tran $&step $&stop $&settle $&step
set wr_singlescale
set wr_vecnames
wrdata two_tone.txt v(if_p) v(if_n)
