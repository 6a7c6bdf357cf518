# ondrx24

ondrx24 is the I-path receive macro of a 24 GHz short-range radar sensor on IHP SG13G2 at 1.2 V. It takes the antenna signal from a 50 Ω port and delivers a differential IF at 100 MHz for a 23.9 GHz LO. A common-base HBT LNA, coupled to rf_in through an on-chip capacitor, feeds a pair of inductively coupled resonators (ICR) that act as interstage match, band filter and balun at once, and a passive nMOS quad moves the signal to an rppd and cmim IF load. A bias generator that sums V_BE/R and delta-V_BE/R sets I_B with near-zero drift, and a 4-bit current-steering DAC sets the LNA current through a degenerated HBT mirror whose DAC node drives the base line through a PMOS follower. A production trim compares a replica of the LNA current with the tester's reference current on a StrongARM comparator, and a successive-approximation FSM in SystemVerilog searches the DAC code and holds it for fusing. The ICR follows "A 1.2-V 5.2-mW 20-30-GHz Wideband Receiver Front-End in 0.18-um CMOS" (Li, Kuo and Kuo), Sections II and III.

Every analog block is a hand-written SPICE subcircuit of npn13G2, sg13_lv MOS, rppd and cap_cmim, with junction areas. The core (LNA device, mirror and DAC, quad and IF load) is drawn by layout/core.py, and the whole macro simulates its extraction (Magic, capacitance only, parallel MOS fingers merged) with the coils reattached around it. The blocks outside the core (the bias generator, the quad bias and the comparator) are not drawn and carry estimated wire loads. The coils are the project's lumped model (series L and R with Q = 10 at 24 GHz and 5 fF per terminal).

```
 rf_in -- C_in --+-- Q1 (CB, 8 units) -- L1 =k= L2 (centre tap 0 V) -- quad -- R_X -- R_D, C_IF -- if_p/if_n
                 Le                      | base line                            | gates
                 R_E || C_E              PMOS follower -- DAC node = Q_ref       lo_p/lo_n via C_c, V_G and holds from quad_bias
                                         steered DAC -- V_BE/R + delta-V_BE/R generator
                                         Q_rep (8 units, test mode) -- R_C/2 --+
                                                      iref -- R_C ------------+-- StrongARM -- trim FSM -- DAC code[3:0]
```

## Files

| path | content |
|---|---|
| spice/ | one block a file: lna, icr, quad, if_load, vbe_bias, quad_bias, mirror_dac, comparator, trim_logic (the FSM through d_cosim), the coil model coils.spice, ondrx24_core and the top ondrx24 |
| rtl/trim_fsm.sv | the trim FSM, with a co-simulation wrapper for ngspice |
| design/icr.py | the ICR design flow with lossy coils, which reproduces spice/icr.spice from the extracted core's collector and quad benches (`make icr`) |
| layout/ | the core's drawing script, its picture script and a short reference |
| benches/ | plain ngspice decks, one for each figure that the transistors give |
| measure/, tools/ | the measurements that the benches' post scripts run, the bench times, the statistics of the trim over mismatch and the merging of the extracted core's MOS fingers |
| signoff/ | the configurations of the macro (models) and the drawn core (analog), the locked limits and the open items (signoff/pending) |
| crossings/ | the configuration that adds the crossing corners, read only by `make crossings` |
| doc/ | the design review table, the design notes, the records of runs outside CI and the picture of the core |

## Ports

| port | direction | description |
|---|---|---|
| rf_in | in | RF input, 50 Ω, AC-coupled on chip through C_in (1.5 pF) |
| lo_p, lo_n | in | LO, AC-coupled on chip |
| if_p, if_n | out | IF, 0 V common mode |
| iref | in | reference current I_REF (0.29 mA) sunk by the tester, open in mission mode |
| clk, rst_n, test_mode | in | trim clock (50 MHz), reset, trim request |
| fuse_code[3:0] | in | fused code in mission mode |
| quad_hold[1:0] | in | test only: 01 holds the lo_p gates on and the lo_n gates off, 10 the reverse, 11 turns all four off, 00 is normal operation |
| trim_code[3:0], trim_done | out | search result and completion |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

All figures below simulate the extracted core (layout/core.py, Magic, capacitance only) with the coils reattached and the bias generator, quad bias and comparator as schematics. They were made by `signoff run signoff/ondrx24.toml` inside `make test`, in a fresh clone of commit 5c8445b run by `.ci/run`, over the four corners of the specification (tt at 1.2 V and 27 C, ss_cold at 1.08 V and -40 C, ss_hot at 1.08 V and 85 C, ff_cold at 1.32 V and -40 C), with 20 mismatch samples at each corner for the trim. signoff's own table calls them "met on the schematic", because the blocks outside the core have no layout. The margin is the distance of the worst corner from the limit. The rows of the real-number model and of the FSM's flow are not built yet and stand in signoff/pending.

| figure (bench) | limit | typical | worst (corner) | margin |
|---|---|---|---|---|
| whole circuit trimmed by its FSM, conversion gain (receiver) | at least 8 dB | 14.43 dB, code 7 | 12.15 dB (ss_hot) | 4.15 dB |
| the same, LNA current after the tester fuses the code (receiver, project row) | at most 8% | 0.13% | 3.47% (ff_cold) | 4.53% |
| conversion gain at 24.0 GHz after trim (cg) | at least 8 dB | 14.44 dB | 12.16 dB (ss_hot) | 4.16 dB |
| RF gain droop at the quad input, 21 to 27 GHz (rfgain) | at most 3 dB | 2.09 dB | 2.49 dB (ff_cold) | 0.51 dB |
| highest S11, 21 to 27 GHz (s11) | at most -8 dB | -17.0 dB | -14.5 dB (ss_hot) | 6.5 dB |
| DSB noise figure at 24 GHz, estimate from .noise (noise) | at most 9 dB | 6.28 dB | 8.47 dB (ss_hot) | 0.53 dB |
| LNA current error after trim (trim) | at most 8% | 0.17% | 3.48% (ff_cold) | 4.52% |
| the same over 20 mismatch samples | at most 8% | | 4.71% (ff_cold, sample 3) | 3.29% |
| the same with the reference at 0.85 and 1.15 | at most 8% | | 4.01% (ff_cold, 0.85) | 3.99% |
| nominal trimmed code, reference at 0.85, 1.0 and 1.15 (trim, project row) | 1 to 14 | 4, 7, 10 | 1 (ff_cold, 0.85) and 13 (ss_cold and ss_hot, 1.15) | 0 and 1 codes |
| LNA current error before trim, code 8 (printed) | none | 4.72% | 16.5% (ff_cold) | |
| supply power in mission mode, iref open (power) | at most 1.7 mW | 0.854 mW | | 0.85 mW |
| Q1 base-collector reverse bias at DC (headroom) | at least 0 V | 0.305 V | 0.106 V (ss_cold) | 0.106 V |
| Q1 collector-emitter peak at -22 dBm (headroom) | at most 1.6 V | 1.26 V | 1.46 V (ff_cold) | 0.14 V |
| phase margin of the generator loop (bias_loop) | at least 45 deg | 89.5 deg | 87.3 deg (ff_cold) | 42.3 deg |
| bias settling after a supply ramp (startup) | at most 5 us | 0.26 us | 0.46 us (ss_hot) | 4.5 us |
| phase margin of the follower loop, test and mission mode (follower_loop, project row, schematic of the mirror and LNA) | at least 45 deg | 77.2 deg | 76.2 deg (ss_hot) | 31.2 deg |
| LNA current settling after a supply ramp (follower_startup, project row, schematic of the mirror and LNA) | at most 5 us | 1.14 us | 1.45 us (ss_cold) | 3.5 us |
| comparator resolves 0.5% of I_REF 160 ns after waking (comparator, project row) | 1 | 1 | 1 (every corner) | |
| input 1 dB compression, stretch (p1db) | at least -22 dBm | -19.4 dBm | | 2.6 dB |
| unknown FSM outputs after reset (fsm_reset) | 0 | 0 | | |

The planted circuit fault fault_circuit_trim (the comparator's output inverted) fails row trim_error in that run. The run took 112.0 CPU-minutes over 143 simulations and 21.3 minutes of wall time for the whole of `.ci/run` on 8 cores, and its longest simulation took 422 s (p1db). Two runs before it, on commits d28394f and 200a817 with the same circuit, gave the same figures. `make test` prints these times after the open items.

### Records outside CI

The trim over 100 mismatch samples (`make trim-mismatch`) gives a mean + 3σ of the signed error of 6.52% at tt and 5.28% at ss_hot with the reference at 1.15, against 8%, and 8.21% at ff_cold with the reference at 0.85, which misses by 0.21% and stands in signoff/pending. doc/trim_mismatch.md holds the statistics, the earlier attempts and the contributors by kind of device. At the crossings of the specification's ranges (`make crossings`, doc/crossings.md) every row was met, except that bench follower_startup found no operating point at ff_wcs_passives, which also stands in signoff/pending.

### Layout

The core is 605 by 144 µm, with Q1, Q_rep and Q_ref in one common-centroid array with dummies, the R_E units of each branch interdigitated, the DAC's units and the quad in common centroid and the IF load matched (doc/layout.png). `signoff run signoff/ondrx24_core.toml` passes drc, lvs, pex and the core's own row (Q1's collector capacitance with its wiring, at most 35 fF), and the planted layout fault fault_layout (the gates of two quad devices swapped between the LO phases) fails lvs. `make layout` also writes the netlist that the macro simulates, Magic's extraction with the parallel MOS fingers merged outside the quad (layout/README.md).

## Commands

The main job runs the whole circuit at the typical corner: the FSM trims the LNA current with the RF off, the tester's code is fused and the LNA current checked in mission mode, then the receiver takes the 24.0 GHz tone at -40 dBm with the LO running, and the line `receiver tt:` prints the trimmed code (trim_code), the LNA current error (lna_error_pct) and the conversion gain (conv_gain_db).

    make receiver

The tests build the FSM and the core's drawing, run the unit tests of the measurements and the design scripts, run the FSM's Icarus benches, run `signoff run` on both configurations in signoff/, and print the open items and the time of each bench.

    make test

The runs outside CI are `make trim-mismatch`, `make trim-contributors` (after it), `make crossings`, `make icr`, `make layout` and `make layout-picture`.

Both need the tool `signoff` on the PATH, with ngspice 45 (d_cosim), Icarus Verilog, KLayout, Magic and Netgen, Python 3 with numpy and pytest, and the IHP SG13G2 kit under $PDK_ROOT. `.ci/run` installs the Python packages and runs `make test`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. While signoff/pending holds a row, the last line is at best SIGNOFF OPEN.
