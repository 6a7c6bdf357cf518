.subckt ondrx24_core collector rf_in emitter choke_end rf_p rf_n lo_p lo_n bias_p bias_n if_p if_n pbias code3 code2 code1 code0 half_on replica_on replica standby vdd vss
xlna collector rf_in emitter choke_end base vss lna
xmirror pbias code3 code2 code1 code0 half_on replica_on base replica reference reference_base standby vdd vss mirror_dac
xquad rf_p rf_n lo_p lo_n bias_p bias_n mixer_p mixer_n vss quad
xif mixer_p mixer_n if_p if_n vss if_load
.ends ondrx24_core
