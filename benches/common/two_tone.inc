* tones of equal incident level through the 50 ohm source of analog.inc
* The tones enter as a Norton current across that resistor, whose own tone
* is turned off, so both share the one 50 ohm. A deck sets tone_dbm and
* tone_count (2, or 1 for the first tone alone) before this file.
.param rf_on=0
irf_first 0 rf_in sin(0 {2*sqrt(0.1*10**(tone_dbm/10))/50} 24.10g)
irf_second 0 rf_in sin(0 {(tone_count-1)*2*sqrt(0.1*10**(tone_dbm/10))/50} 24.11g)
.csparam tone_dbm={tone_dbm}
.csparam tone_count={tone_count}
