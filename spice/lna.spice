.subckt lna collector rf_in emitter choke_end base vss
* input match
* At 0.87 mA Q1's 1/gm + re is near 35 ohm, so a series resistance that
* carries no DC brings the input towards 50 ohm. One in the emitter branch
* would move the trim's branch ratio and take V_CB at ss_cold.
xrin rf_in input vss rppd w=20u l=0.8u $ 14 ohm, heads included

* input coupling
* The bottom plate faces the pad, so the emitter keeps the capacitance that the choke tunes out.
xcin emitter input cap_cmim w=32u l=32u $ 1.5 pF, 4.3 ohm at 24 GHz, and still above 1 pF at the cmim's low corner

* input device
xq1_1 collector base emitter vss npn13G2 Nx=1 $ eight units at 109 uA each, 0.87 mA for an input IIP3 1.5 times today's current squared
xq1_2 collector base emitter vss npn13G2 Nx=1 $ separate units, so each draws its own area mismatch
xq1_3 collector base emitter vss npn13G2 Nx=1
xq1_4 collector base emitter vss npn13G2 Nx=1
xq1_5 collector base emitter vss npn13G2 Nx=1
xq1_6 collector base emitter vss npn13G2 Nx=1
xq1_7 collector base emitter vss npn13G2 Nx=1
xq1_8 collector base emitter vss npn13G2 Nx=1

* emitter degeneration
xre_0 choke_end vss vss rppd w=4u l=4.63u $ three R_E units in parallel, 106 ohm, with the choke's 14 ohm 0.104 V at 0.87 mA
xre_1 choke_end vss vss rppd w=4u l=4.63u
xre_2 choke_end vss vss rppd w=4u l=4.63u
xce choke_end vss cap_cmim w=36u l=36u $ 2 pF, 3 ohm at 24 GHz across R_E

* base decoupling
xcb base vss cap_cmim w=36u l=36u $ 2 pF holds the base at RF ground for the common base

* starting point
* At ff_cold a start from zero stalls in the HBTs' self-heating model.
.nodeset v(emitter)=0.1 v(choke_end)=0.1
.ends lna
