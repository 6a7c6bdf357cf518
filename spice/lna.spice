.subckt lna collector emitter choke_end base vss
* input device
xq1_1 collector base emitter vss npn13G2 Nx=1
xq1_2 collector base emitter vss npn13G2 Nx=1
xq1_3 collector base emitter vss npn13G2 Nx=1
xq1_4 collector base emitter vss npn13G2 Nx=1
xq1_5 collector base emitter vss npn13G2 Nx=1
xq1_6 collector base emitter vss npn13G2 Nx=1
xq1_7 collector base emitter vss npn13G2 Nx=1
xq1_8 collector base emitter vss npn13G2 Nx=1

* emitter degeneration
xre choke_end vss vss rppd w=4u l=2.06u
xce choke_end vss cap_cmim w=36u l=36u

* base decoupling
xcb base vss cap_cmim w=36u l=36u
cwire_base base vss 5f
cwire_collector collector vss 3f
.ends lna
