# ondrx24

ondrx24 is the I-path receive macro of a 24 GHz short-range radar sensor on IHP SG13G2 at 1.2 V. It takes the antenna signal from a 50 Ω port and delivers a differential IF at 100 MHz for a 23.9 GHz LO. A common-base HBT LNA, coupled to rf_in through an on-chip capacitor, feeds a pair of inductively coupled resonators (ICR) that act as interstage match, band filter and balun at once, and a passive nMOS quad moves the signal to an rppd and cmim IF load. A bias generator that sums V_BE/R and delta-V_BE/R sets I_B with near-zero drift, and a 4-bit current-steering DAC sets the LNA current through a degenerated HBT mirror whose DAC node drives the base line through a PMOS follower. A production trim compares a replica of the LNA current with the tester's reference current on a StrongARM comparator, and a successive-approximation FSM in SystemVerilog searches the DAC code and holds it for fusing. A standby input turns every bias off between a sensor's bursts, and the macro wakes on its fused code within 2 µs. The ICR follows "A 1.2-V 5.2-mW 20-30-GHz Wideband Receiver Front-End in 0.18-um CMOS" (Li, Kuo and Kuo), Sections II and III.

Every analog block is a hand-written SPICE subcircuit of npn13G2, sg13_lv MOS, rppd and cap_cmim, with junction areas. Every one of them is drawn, the core (LNA device, mirror and DAC, quad and IF load) by layout/core.py and the V_BE/R generator, the quad bias and the comparator by scripts of their own, and the whole macro simulates their extractions (Magic, capacitance only, parallel MOS fingers merged) with the coils reattached around them. The coils are the project's lumped model (series L and R with Q = 10 at 24 GHz and 5 fF per terminal).

A real-number SystemVerilog model (model/) covers the conversion gain against RF frequency, the chain's third-order term, the noise as an input-referred density and the trim loop. Its command bench fits it at each corner from block simulations of the extracted core and compares it with the transistors. The FSM has a self-checking bench around the model's trim loop and goes through the kit's OpenROAD flow at 50 MHz. doc/datasheet.md is the reference manual, with the trim procedure for the tester.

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
| spice/ | one block a file: lna, icr, quad, if_load, vbe_bias_core with vbe_bias (its starting point), quad_bias, mirror_dac, comparator, trim_logic (the FSM through d_cosim), the coil model coils.spice, ondrx24_core and the top ondrx24 |
| rtl/trim_fsm.sv | the trim FSM, with a co-simulation wrapper for ngspice |
| model/ | the real-number SystemVerilog model (the RF chain in ondrx24_model.sv, the trim loop in trim_loop.sv), its bench top and the fit from block simulations |
| flow/ | the FSM's configuration, constraints and timing script for the kit's OpenROAD flow, run by flow/flow.sh |
| design/icr.py | the ICR design flow with lossy coils, which reproduces spice/icr.spice from the extracted core's collector and quad benches (`make icr`) |
| layout/ | the drawing scripts of the core, the generator, the quad bias and the comparator, their shared two-row drawing (rows.py), the picture script and a short reference |
| benches/ | plain ngspice decks, one for each figure that the transistors give, the model's command bench with its block decks (benches/model/), and the FSM's self-checking bench around the model's trim loop (benches/fsm/) |
| measure/, tools/ | the measurements that the benches' post scripts run, the bench times, the statistics of the trim over mismatch, the merging of the extracted blocks' MOS fingers, the reading of the flow's reports, the compression of each stage of the chain, the two-tone's IIP3 and the datasheet's plots |
| signoff/ | the configurations of the macro (models) and of each drawn block (analog) with the corners that the latter share, the locked limits and the open items (signoff/pending) |
| crossings/ | the configuration that adds the crossing corners, read only by `make crossings` |
| gain_band/ | the configuration that adds the bench of the conversion gain at 21, 24 and 27 GHz, read only by `make gain-band` |
| two_tone/ | the configuration of the transistor two-tone, read only by `make two-tone` (doc/two_tone.md) |
| standby/ | the configuration of the wake-up and the standby current over 100 mismatch samples, read only by `make standby-mismatch` |
| doc/ | the datasheet with its plots, the design review table, the design notes, the records of runs outside CI and the picture of the drawn blocks |

## Ports

| port | direction | description |
|---|---|---|
| rf_in | in | RF input, 50 Ω, AC-coupled on chip through a 14 Ω series resistance and C_in (1.5 pF) |
| lo_p, lo_n | in | LO, AC-coupled on chip |
| if_p, if_n | out | IF, 0 V common mode |
| iref | in | reference current I_REF (0.435 mA) sunk by the tester, open in mission mode |
| clk, rst_n, test_mode | in | trim clock (50 MHz), reset, trim request |
| standby | in | 1.2 V logic, high turns every bias of the macro off and stops the trim FSM at once, and on its fall the macro wakes on fuse_code, with a search under test_mode waiting 128 clock cycles (2.56 µs) from the release |
| fuse_code[3:0] | in | fused code in mission mode |
| quad_hold[1:0] | in | test only: 01 holds the lo_p gates on and the lo_n gates off, 10 the reverse, 11 turns all four off, 00 is normal operation |
| trim_code[3:0], trim_done | out | search result and completion |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

doc/datasheet.md holds the results table, with the limit, the typical figure, the worst corner, the margin and the source (extracted, schematic, model, logic or flow) of every row, from `signoff run signoff/ondrx24.toml` inside `make test` in a fresh clone of commit 10fbac0 run by `.ci/run`, with every block simulated from its drawing. The table below follows it for the rows of the specification. Every row of the locked limits is built and met at the four corners.

| figure (bench) | limit | typical | worst (corner) | margin | source |
|---|---|---|---|---|---|
| whole circuit trimmed by its FSM, conversion gain (receiver) | at least 8 dB | 14.31 dB | 12.36 dB (ss_hot) | 4.36 dB | extracted |
| conversion gain at 24.0 GHz after trim (cg) | at least 8 dB | 14.33 dB | 12.39 dB (ss_hot) | 4.39 dB | extracted |
| RF gain droop, 21 to 27 GHz (rfgain) | at most 3 dB | 2.06 dB | 2.41 dB (ss_hot) | 0.59 dB | extracted |
| highest S11, 21 to 27 GHz (s11) | at most -8 dB | -18.9 dB | -15.4 dB (ff_cold) | 7.4 dB | extracted |
| DSB noise figure at 24 GHz (noise) | at most 9 dB | 6.50 dB | 8.44 dB (ss_hot) | 0.56 dB | extracted |
| IIP3 (model) | at least -12 dBm | -6.82 dBm | -7.56 dBm (ff_cold) | 4.44 dB | model |
| LNA current error after trim, nominal, 20 samples and skewed (trim) | at most 8% | 0.70% | 4.82% (ss_hot, sample 8) | 3.18% | extracted |
| supply power in mission mode (power) | at most 1.7 mW | 1.235 mW | tt only | 0.46 mW | extracted |
| model against transistors, conversion gain (model) | at most 1 dB | 0.05 dB | 0.23 dB (ff_cold) | 0.77 dB | model |
| trim code, transistors against the model at 0.85 and 1.15 (model) | 0 codes | 0 | 0 | | model |
| SFDR in 300 MHz, stretch (model) | at least 45 dB | 50.58 dB | 50.17 dB (ss_hot) | 5.17 dB | model |
| input 1 dB compression, stretch (p1db) | at least -22 dBm | -17.1 dBm | tt only | 4.9 dB | extracted |

The standby mode brings rows of the project's own, from the same run (doc/datasheet.md, Standby).

| figure (bench) | limit | typical | worst (corner) | source |
|---|---|---|---|---|
| supply current in standby (standby) | at most 1 µA at tt, 10 µA at every corner | 0.0035 µA | 0.0055 µA (ss_hot) | extracted |
| Q1's current within 2% after standby falls (standby) | at most 2 µs, goal 1 µs | 1.36 µs | 1.78 µs (ss_hot), goal missed | extracted |
| conversion gain 2 µs after standby falls, against mission mode (standby) | at most 0.5 dB | 0.0001 dB | 0.010 dB (ss_hot) | extracted |
| LNA current after a search asked for in standby (receiver) | at most 8%, code 1 to 14 | | 2.89%, code 10 (ss_cold) | extracted |

That run ended SIGNOFF PASS for all five configurations, and the whole `.ci/run` took 16.6 minutes on an idle machine, with 79.5 CPU-minutes of benches over 167 runs, the longest 256 s. `make test` prints the time of each bench after the open items and fails when a run leaves a file outside build/. The seven planted faults (fault_circuit_trim, fault_circuit_gain, fault_logic, fault_standby, fault_layout, fault_layout_comparator and fault_drop_length) are each caught in it, the circuit faults through the drawings of the blocks that they patch.

Q1 carries 0.87 mA, 1.5 times its former current, and the tester's reference is 0.435 mA. On the transistor two-tone (`make two-tone`, doc/two_tone.md) at -40 dBm per tone the IIP3 is -6.70 dBm at tt, -6.18 dBm at ss_cold, -5.87 dBm at ss_hot and -7.27 dBm at ff_cold, the lowest, and the model lies within 0.32 dB of each. Each corner is settled, converged and at a slope of 3 within 0.3. ss_cold was run on a uniform step, where halving the step moves the products by 0.137 dB, and the other corners keep the runs of the earlier decks. The circuit before the linearity change gave -10.73 dBm at ff_cold. signoff/pending, which CI prints, holds one row, the wake-up goal of 1 µs, which is missed at every corner while the 2 µs limit holds. Over 100 mismatch samples outside CI with every block drawn (`make trim-mismatch` on commit c52fc57, doc/trim_mismatch.md) the trimmed error's mean + 3σ is 6.78% at tt, 6.97% at ss_hot with the reference at 1.15 and 6.57% at ff_cold with the reference at 0.85. Every row was met at the crossings of the specification's ranges (`make crossings`, doc/crossings.md) on the circuit before the standby mode and with the generator, the quad bias and the comparator as schematics, and the crossings and the two-tone were not run again since.

### Layout

Every analog block is drawn and signed off alone in a configuration of its own (layout/README.md, doc/layout.png).

| block | size | matching | own row |
|---|---|---|---|
| core | 630.9 by 147.9 µm | Q1, Q_rep and Q_ref in one common-centroid array with dummies, the R_E units of each branch interdigitated, the DAC's units and the quad in common centroid, the IF load matched | Q1's collector capacitance with its wiring, at most 35 fF |
| V_BE/R generator | 148.1 by 71.3 µm | the 1 : 8 pair in common centroid with dummies, the two R_1 interdigitated in ten segments each, the amplifier's input pair in common centroid | the contract's copy of I_B, 16.7 to 23.4 µA |
| quad bias | 84.7 by 44.8 µm | the replica as one finger of the quad's size and orientation between dummies | V_G above a quad finger's threshold, 0 to 50 mV |
| comparator | 295.6 by 115.8 µm | the StrongARM and the NOR latch mirrored about the tail, the preamplifier pair in common centroid, the R_C units interdigitated between dummies | resolves 0.5% of I_REF both ways after a wake |

Each configuration passes drc, lvs, pex and its own row. Its planted layout fault fails lvs in the core's (fault_layout, the gates of two quad devices swapped between the LO phases) and in the comparator's (fault_layout_comparator, the preamplifier's inputs crossed). The drawings of the generator, the quad bias and the comparator take every device from the schematic, so the planted circuit faults, which patch schematics, act through the drawings. `make layout` also writes the netlists that the macro simulates, Magic's extractions with the parallel MOS fingers merged outside the quad and, in the generator and the quad bias, the coupling between their own nets moved to vss.

## Commands

The main job runs the whole circuit at the typical corner: the FSM trims the LNA current with the RF off, the tester's code is fused and the LNA current checked in mission mode, then the receiver takes the 24.0 GHz tone at -40 dBm with the LO running, and the line `receiver tt:` prints the trimmed code (trim_code), the LNA current error (lna_error_pct) and the conversion gain (conv_gain_db).

    make receiver

The tests build the FSM and the four drawings, run the unit tests of the measurements, the design scripts and the drawings' reading of their schematics, run the FSM's Icarus benches, run `signoff run` on the five configurations in signoff/, and print the open items and the time of each bench.

    make test

The runs outside CI are `make trim-mismatch`, `make trim-contributors` (after it), `make crossings`, `make compression-stages`, `make two-tone`, `make standby-mismatch`, `make gain-band`, `make icr`, `make layout`, `make layout-picture` and `make datasheet-plots`.

Both need the tool `signoff` on the PATH, with ngspice 45 (d_cosim), Icarus Verilog, KLayout, Magic, Netgen, OpenROAD, Yosys and OpenSTA, OpenROAD-flow-scripts under $FLOW_HOME, Python 3 with numpy, matplotlib and pytest, and the IHP SG13G2 kit under $PDK_ROOT. `make datasheet-plots` draws the datasheet's curves from the folder of the last sign-off run and of `make gain-band`. `.ci/run` installs the Python packages and runs `make test`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. A row of signoff/pending under a key NAME:CHECK:ITEM holds that configuration at SIGNOFF OPEN at best, and `make test` prints every row of the file.
