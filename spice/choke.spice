.subckt emitter_choke emitter choke_end
xcoil emitter choke_end coil l=0.95n $ tunes out the emitter's capacitance at 24 GHz, and its 14 ohm is part of Q1's degeneration
.ends emitter_choke
