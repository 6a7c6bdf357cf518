# Design notes

Each entry is a failure met while building the first transistor-level circuit, with its cause and the fix. Figures are from `signoff sim signoff/ondrx24.toml BENCH --corner tt` unless stated otherwise.

## RF chain

**Inductive input impedance.** The first emitter choke of 0.45 nH resonated with the input capacitance near 43 GHz, and the input looked inductive across the band. The choke was raised to 1.4 nH, which tunes out the emitter capacitance at 24 GHz. The input impedance is now 48 to 52 Ω over the band.

**DC on the RF input.** Q1's emitters sat on rf_in with 0.10 V of DC, so a DC-grounded 50 Ω source shunted R_E and Q1 drew 1.79 mA in place of 0.58 mA at tt. The benches had hidden this behind a 20 pF coupling capacitor of their own. A cap_cmim C_in of 1.5 pF (4.3 Ω at 24 GHz) now joins rf_in to the emitter node inside the LNA, and every bench drives rf_in DC-coupled from 50 Ω. With a DC-grounded source Q1 draws 0.58 mA at tt, as it did behind the capacitor (an operating-point deck after the fused-code search, outside the benches). The choke was swept from 0.8 to 2.0 nH with C_in from 1 to 3 pF. A larger choke loses less and adds about 0.01 dB of conversion gain for each 0.1 nH, but its DC resistance is part of the trim's branch ratio, so it stays at 1.4 nH. C_in's bottom plate, about 15 fF to the substrate, faces the pad, because on the emitter side it detuned the emitter node and cost 0.007 dB of gain at ss_hot. The highest S11 from 21 to 27 GHz is now -16.4 dB (ff_cold), and the conversion gain is within 0.004 dB of the capacitor-coupled source at tt and ss_hot.

**ICR band centred low.** With the planned coils the lower mode peaked at 21 GHz and the droop was 2.66 dB. The collector brings 26.3 fF (bench collector_cap) and the first trim capacitor added 6 fF, so C1 was well above the planned 33 fF. The trim capacitor was cut to the smallest cmim, L1 to 1.18 nH and L2 to 0.70 nH, which gives a droop of 1.97 dB.

**ICR script apart from the netlist.** `make icr` printed L1 = 1.275 nH and C2 = 60.6 fF against the netlist's 1.18 nH and 56.7 fF. The script added 3 fF of collector wiring that the collector_cap figure already holds (the bench measures the whole LNA cell: 26.3 fF with cwire_collector, 23.3 fF without), and it left out the trim cmim (2.35 fF) and the damping rppd (0.48 fF). It had no figure for the quad, and its band centre of 25 GHz sat below the one that the netlist had been tuned to by hand. With the bookkeeping fixed, the netlist retuned to the script at 25 GHz lost 1 dB of conversion gain, so the script's centre moved up. At 26.2 GHz the droop at ff_cold rose to 2.72 dB, so the centre moved to 26.0 GHz. The script now counts everything on the collector node, takes the held-on quad's input capacitance from the new bench quad_input_cap (14.4 fF and 832 Ω differential at tt) and sizes the secondary cmim. The netlist holds its values, and tests/test_icr.py checks them within 2%.

| netlist | L1, L2, secondary cmim, damping rppd | cg at tt | droop at tt | droop at ss_hot | droop at ff_cold |
|---|---|---|---|---|---|
| by hand, before | 1.18 nH, 0.70 nH, 5.1 µm, l = 5.9 µm | 13.68 dB | 1.98 dB | 2.33 dB | 2.59 dB |
| script at 25 GHz | 1.28 nH, 0.722 nH, 5.34 µm, l = 6.0 µm | 12.71 dB | 2.10 dB | 2.44 dB | |
| script at 26 GHz | 1.18 nH, 0.69 nH, 5.2 µm, l = 6.0 µm | 13.59 dB | 2.03 dB | 2.38 dB | 2.48 dB |
| script at 26.2 GHz | 1.165 nH, 0.689 nH, 5.17 µm, l = 6.0 µm | 13.76 dB | 2.03 dB | 2.37 dB | 2.72 dB |

These runs were made with `signoff sim signoff/ondrx24.toml rfgain` and `cg` on the circuit before the input capacitor and the trim changes. With C_in and the new trim in place, the whole sign-off run read 2.55 dB of droop at ff_cold against the 2.5 dB that the corners are closed to. The script's centre moved to 25.8 GHz (L1 = 1.202 nH, L2 = 0.700 nH, cmim 5.23 µm), which gave a worst droop of 2.44 dB at ss_hot and 11.48 dB of conversion gain at ss_hot (`signoff sim signoff/ondrx24.toml rfgain cg --corner ff_cold,ss_hot,ss_cold,tt`). The script's own worst droop over C and R within 10% reads 3.9 dB. It moves every capacitance by 10% at once, the coil terminals included, a wider spread than the corners give.

**Replica reading 5% high.** The trim compared a replica that carried 5% more than half of Q1's current. Q1's emitter resistor had been drawn at 167 Ω rather than 151 Ω, and the replica's emitter switch measured 31 Ω, not the 10 Ω first assumed. Both resistors were resized, and the ratio is now 1.002. The base current of Q_rep still lowers Q1's current by 0.75% in test mode through the 1 kΩ base filter.

**Noise figure at ss_hot.** The first whole sign-off run gave a DSB noise figure of 9.28 dB at ss_hot against 9 dB, with the IF side adding as much as the RF side. The IF current flows through R_X and the held-on switch in series with R_D, while the noise of R_X and the switch reaches the output through R_D, so a larger R_D raises the gain faster than the noise. Each attempt was run with `signoff sim signoff/ondrx24.toml noise --corner ss_hot`.

| attempt | change | nf_dsb_db at ss_hot |
|---|---|---|
| 1 | R_D from 1.6 kΩ to 2.2 kΩ, C_IF from 97 fF to 55 fF | 9.11 |
| 2 | R_D 3.3 kΩ | 8.85 |
| 3 | R_D 4.5 kΩ | 8.70 |

The third attempt is kept. Conversion gain at typical rose from 11.6 dB to 13.7 dB (bench cg).

With the source at T0, C_in in the input and the ICR centred at 26 GHz the figure at ss_hot read 8.66 dB, over the 8.5 dB that the corners are closed to. Each run below is `signoff sim signoff/ondrx24.toml noise --corner ss_hot`.

| attempt | change | nf_dsb_db at ss_hot |
|---|---|---|
| 1 | R_D 6 kΩ | 8.41, and 8.54 in the next whole sign-off run, where the trim change moved the fused code |
| 2 | R_D 8 kΩ | 8.46 |
| 3 | R_D 12 kΩ with the ICR centred at 25.8 GHz | 8.46 |

The third attempt is kept. Raising R_D beyond 8 kΩ no longer moves the figure, so the RF side now leads. R_D sits in parallel with the quad's source resistance of under 1 kΩ, so by hand the IF pole stays near 600 MHz. That pole was not simulated on its own.

**Noise source at the corner temperature.** The noise bench's 50 Ω source sat at the corner's temperature, while the noise figure is defined against a source at T0, so the noise factor read T/T0 - 1 off. The source is now held at 290 K at every corner. The DSB noise figure went from 8.70 to 8.56 dB at ss_hot and from 5.36 to 5.60 dB at ss_cold before C_in was added, and it is 8.66 dB at ss_hot and 5.69 dB at ss_cold in the present circuit with C_in.

**Trim error over mismatch at ss_hot.** One of the 20 mismatch samples at ss_hot missed the trim limit with 8.16%. At 85 C the replica's emitter switch grew to about 50 Ω, so the replica read 2.9% low against Q1, and Q_rep's base current through the 1 kΩ base filter moved Q1 by 1.75% between test and mission mode. The switch was widened to 60 µm (about 10 Ω) with the replica's resistor trimmed to match, and the base filter became 500 Ω with 20 pF. The worst sample at ss_hot is now 7.35% (`signoff sim signoff/ondrx24.toml trim --corner ss_hot`).

**Operating point stalled at one code.** At ss_hot one mismatch sample's operating point at mid-scale stopped with 'timestep too small' in Q1's self-heating model. The trim bench now reaches each mission-mode code by a 200 ns transient from the code before it, which starts from a converged point.

## Simulation

**ICR as a cell.** signoff reads a cell's schematic on its own, and the ICR's coupled coils come from the coil model in `spice.include`, so the ICR could not be listed as a cell. It is included by the top level with the choke, and the cells are the blocks that the core holds together with the bias blocks and the comparator.

**Numeric constant.** ngspice's parameter expressions have no `pi`, so the coil model failed to load. The model uses the number.

**Transient cost.** A 20 ns conversion-gain transient took 58 s, most of it in 41 DAC transistors that never switch during the run. Each DAC group is now one device of unit fingers, which draws the same mismatch as separate units. The run takes 17 s at a 2 ps step.

**Extracted core slow.** Magic extracts each MOS finger as a device of its own, so the core's netlist held 128 transistors against 35 in the schematic, and the trim bench at tt took 66 s against about 25 s. `make layout` now merges the fingers that share every net and the length into one device of their summed width and areas (tools/merge_fingers.py), which keeps every extracted capacitor, and the macro simulates that netlist. The same trim deck then took 39 s and gave code 7 and +0.14% against +0.11% unmerged (both from the saved deck of a run at tt, run side by side). Merged into five-finger devices, though, the quad moved the droop at ff_cold from 2.49 dB to 3.01 dB (`signoff sim signoff/ondrx24.toml rfgain --corner ff_cold` with each netlist, and with only the quad's fingers put back). The cause was not found, and the quad's fingers stay as Magic extracts them.

**Integration method.** Gear integration at a 2 ps step read the conversion gain 0.4 dB low against a 0.5 ps reference. The trapezoidal method at a 1 ps step is within 0.05 dB, so the project runs with reltol 1e-4 and the default method.

**Ten-minute trim bench.** The trim bench left the 24 GHz tone on, which held every step near 1.6 ps through 200 ns transients. The tone is off in that bench.

**Comparison in the control language.** A `>` inside an ngspice `let` redirects the output to a file, so a comparison wrote a file named `0.6`. Benches compare with `gt`, `lt` and `ge`.

**Noise plots.** After `noise`, ngspice leaves the integrated-noise plot current and numbers later plots from the lowest free name. The noise bench clears every plot before each analysis and then selects `noise1`.

**Loop name in a file name.** `wrdata if_level$level.txt` made ngspice look for a variable named `level.txt`. The compression bench writes files without an extension.

**Resistor temperature in noise.** ngspice 45 takes a resistor's instance temp for its thermal noise as that value plus TNOM, so temp=16.85 gave the source 317 K in place of 290 K at every corner. The noise bench reads the circuit temperature from the source after its first transient and gives the source a dtemp that brings it to 290 K.

**Sign-off run over 30 minutes.** With the model, the FSM's bench and the flow added, and p1db still at four levels, `.ci/run` took 30.1 minutes on a clean clone. signoff starts the benches in the order of the rows, so p1db (434 s) started last and set the end of the run. It now takes -40, -22 and -18 dBm only, because its 1 dB point lies between the last two and the gain at -26 dBm entered no figure.

## Bias

**Opening the generator's loop.** The generator's output `pbias` is both the amplifier's output and the mirror's gate, so a bench could not break the loop from outside the cell. The generator is a wrapper around `vbe_bias_core`, whose two terminals the wrapper ties together.

**V_G too far above threshold.** A plain diode-connected replica at 8 µA sat 27 to 55 mV above threshold over the corners. A lower current and a 2.2 kΩ drop resistor between the replica's gate and drain give 18 to 41 mV.

**Slow hold return.** At ss_cold the hold switches near V_G at 1.08 V left the gate bias 1.5 mV short after 1 µs. The transmission gates were widened to 2 µm and the output decoupling was cut to 0.2 pF.

**Brown-out run stopped.** The HBT self-heating model of the startup bench's load returned NaN with a 25 ns step. A 5 ns step runs, and the generator recovers.

**A dead generator passed the settling measure.** The settling measure takes its final value from the end of the record, so a current that never started settled at once. The startup bench also measures when the current reaches 98% of the operating-point value, and that measure fails when it never does.

**Contract copy short of I_B.** A w=10u l=1u PMOS copy of pbias carries only 79 to 85% of I_B with its drain 0.12 V below the supply, because the device is in strong inversion at 20 µA. The DAC range absorbs this at typical. It is checked again when the corners are closed.

**Generator's operating point at a crossing.** Bench follower_startup lost the operating point of the generator at ff, -40 C, 1.32 V with wcs resistors and bcs HBTs (the crossing ff_wcs_passives of `make crossings`), where pbias sits at 0.80 V and the diode at 0.77 V against nodesets of 0.65 V and 0.72 V. Each attempt ran the failing deck and then `signoff sim` on the short benches at the four corners and on trim and follower_startup at the crossings.

| attempt | nodesets | result |
|---|---|---|
| 1 | diode 0.75 V, gate nets at vdd - 0.55 V | the crossing found, but the trim's mission-mode transient at ff_hot_low with the reference at 1.15 stopped with 'timestep too small' |
| 2 | diode 0.75 V, gate nets at 0.65 V | both crossing cases found, but follower_startup lost its operating point at ff_cold |
| 3 | diode 0.77 V, gate nets at vdd - 0.52 V | every case found |

The generator keeps attempt 3. The figures of power, headroom, bias loop and trim at the four corners moved by less than 0.01%.

## Trim range and accuracy

**Untrimmed spread too wide for the DAC.** The first V_BE/R generator drifted about -0.2%/K and moved with the rppd corner, so at code 8 the LNA current was -17.8% at ss_hot and +28.9% at ff_cold. With the reference skewed by 15% both slow corners ran out of range at code 15 with the reference at 1.15, and ff_cold at 0.85 landed on code 1. The generator now sums a delta-V_BE/R share from an 8:1 pair into each branch, and the two R_1 and R_0 values (117 kΩ and 14.8 kΩ) set the shares for near-zero drift with the rppd's +170 ppm/K. The contract copy carries 19.4 µA at tt, 17.3 µA at ss_cold, 17.7 µA at ss_hot and 21.3 µA at ff_cold, a spread of 1.23 (`signoff sim signoff/ondrx24.toml startup` at each corner).

**Generator at rest below V_BE.** With both R_1 carrying all the current the amplifier sees no difference, and after a 5 µs supply ramp the first generator rested with both nodes at 0.25 V and 4.7 µA in the copy. Its start-up sensed the tail current, which was flowing, and an NMOS sensing the V_BE node pulled the start node low at 0.25 V and also let the generator settle on a wrong point at some codes. An npn13G2 of Q_a's size now senses the V_BE node, so the kick stays on until Q_a conducts.

**Overshoot at start-up.** The first kick (0.5/1) drove the branches to 1.8 times their final current after a 10 ns ramp, and at ss_cold the HBT self-heating model of the startup bench's load stopped the run with 'timestep too small'. The kick is 0.3/2, and the overshoot is 1.2 times at tt.

**Operating point lost at ff_cold.** From a start at zero, Newton's method failed or found the rest point below V_BE at half the codes at ff_cold. Nodesets in the generator (its branch nodes, pbias and the amplifier) and in the mirror (the DAC node, the follower's output and the base line) give an operating point at every code and corner. A nodeset of 0.67 V on the node of the eight Q_b units then failed one mismatch sample at ss_hot, where that node sits at 0.57 V and the eight units draw 25 times their current at the start, so the Q_b node has none.

**DAC in triode.** The DAC's PMOS drains sat on Q_ref's collector and base at about 0.955 V, so at ss_cold they had 0.12 V across them and lost 15 to 21% of their current. Q_ref's collector is now the DAC node, and a PMOS follower in its own well drives the base line from it, so the DAC node sits at 0.39 to 0.61 V and every DAC device has at least 0.5 V across it (operating points at codes 0 and 15 at each corner). The follower loop keeps a phase margin of 73.6° or more at every corner in test and mission mode (bench follower_loop in the sign-off run).

**Slow base line.** A 10 µA pull-up on the follower's output charged the 22 pF of the base line slowly, so the LNA current took 2.1 µs at tt and 2.75 µs at ss_cold to settle after a 10 ns supply ramp (bench follower_startup), and a code step of 50 mV took about 110 ns of the 160 ns that the FSM waits. The pull-up carries 20 µA, and the settling is 1.15 µs at tt and 1.48 µs at ss_cold.

**Mismatched R_E shapes.** Each branch had its own rppd width and length, so the heads' -950 ppm/K against the body's +170 ppm/K moved the branch ratios over temperature. Every R_E is now built from one rppd unit of 318 Ω, and Q1's branch and Q_rep's follow unit counts. The choke's resistance has no corner or temperature coefficient in the coil model, so the ratio still moves by about ±1% between the rppd corners, and Q1's current moves 0.45% for each ohm of the choke's DC resistance.

**Trim error over mismatch at the range ends.** The mean + 3σ of the signed trimmed error from 100 samples (`make trim-mismatch`, doc/trim_mismatch.md) missed 8% in two of the first runs on the schematic and in one on the extracted core. Each attempt below changed the circuit and reran the cases it could move. Attempts 1 to 3 ran on the schematic and 4 to 7 on the extracted core.

| attempt | change | tt | ss_hot at 1.15 | ff_cold at 0.85 |
|---|---|---|---|---|
| 1 | R_E unit w = 2 µm, l = 2.18 µm, Q_rep of 4 units with a share of eight units in parallel | 8.01% | | |
| 2 | R_E unit w = 4 µm, l = 4.63 µm for half the unit's sigma, a share of nine units | 6.25% | 6.97% | 8.03% |
| 3 | Q_rep of 8 units (M = 1) with two R_E units and a share of eighteen, R_C of the replica halved, base filter 250 Ω | 5.71% | 6.44% | 7.41% |
| 4 | current-steering DAC, FSM wait of 16 cycles, the extracted core | 6.52% | 5.28% | 8.21% |
| 5 | a share of fifteen units and a shunt of 100 GΩ | not completed | | |
| 6 | a share of sixteen units, Gear integration in the trim bench | 5.98% | not completed | not run |
| 7 | a PMOS that holds Q_rep's emitter at vdd in mission mode, a share of sixteen units | 6.13% | 5.56% | 6.38% |

The contributor runs of attempt 1 (doc/trim_mismatch.md) put the HBTs' area mismatch first and the rppd second, so attempt 2 enlarged the R_E unit and attempt 3 doubled Q_rep, which cuts the Q1 : Q_rep area ratio's sigma from 6.1% to 5%. Ten units in the share, tried before attempt 2 on 20 samples, moved the mean from +1.76% to +0.03% at ss_hot but to -1.41% at tt and -2.28% at ff_cold, because the corner-dependent part comes from the choke. The share is therefore set from the tt mean and the split between the two range ends, and the DAC's base of 14.5 units (14 unit fingers and an always-on half unit) centres the nominal codes of every corner and skew in the range.

Attempt 5 was not completed. With an odd share the layout script draws Metal2 closer than the 0.21 µm of rule M2.b at the middle unit of the emitter resistors (the core's DRC in the sign-off run), and 2 of the first 100 samples at tt stopped with 'timestep too small' at an HBT of the core 166 ns into a trial. Attempt 6 took a share of sixteen units, which also broke M2.b, beside an upper-row drop. The drawing now lifts any lower-row head whose Metal2 drop would come within 0.21 µm of an upper-row drop onto Metal4 (layout/core.py), and the core's DRC passes with sixteen and with eighteen. On the trapezoidal rule, sample 89 of the tt case stopped with 'timestep too small' at Q_rep in the mission-mode step. With Gear integration for the whole trim bench the tt case ran all 100 samples (mean -0.58%, sigma 1.80%, mean + 3σ 5.98%), but sample 95 of ss_hot at 1.15 stopped at a comparator strobe. With Gear for the mission-mode step alone, sample 88 of the tt case stopped at Q_rep again. `make trim-mismatch` stops at the first case with a lost sample, so ff_cold at 0.85 was not run. Each of these runs lost its sample where Q_rep's emitter floats, with its switch open in mission mode. The circuit and the trim bench returned to eighteen units and the trapezoidal rule, and the bottom of the range at ff_cold with the reference at 0.85 stays at 8.21% against 8% (signoff/pending). A switch that holds Q_rep's emitter at the supply in mission mode would give that node a defined level, so that the 10 GΩ shunt could go and the share could move.

Attempt 7 gives Q_rep's emitter that level. A PMOS of 1/0.13 µm from replica_source to vdd, gated by replica_on, is on in mission mode and holds the emitter at the supply, so Q_rep's base-emitter junction sits in reverse and carries no current. In test mode the PMOS is off, and it adds only its drain junction to the branch. A copy of the saved deck of the nominal trim at tt with the share of sixteen, with the nodes printed at the end of the mission-mode step, reads 1.1999 V on replica_source and on Q_rep's emitter against 0.885 V on the base line. The drawing puts it beside the replica switch in a well of its own with an ntap on vdd, and the core's DRC and LVS pass (`signoff run signoff/ondrx24_core.toml`). With the share still at eighteen the nominal trim at tt kept code 7 with +0.172%, within 0.0001% of the circuit before (`signoff sim signoff/ondrx24.toml trim --corner tt`). Its 20 samples gave a mean + 3σ of 6.05% against 6.83% before on the same command, but the added device changes the draw of every sample, since sample 1 moved from code 7 to code 6 while the nominal error did not move. With a share of sixteen all 100 samples of each case completed on the trapezoidal rule, and every case meets 8% (Trim over mismatch, Results, on the circuit of commit 5e37324). In the trim bench at the four corners (`signoff sim signoff/ondrx24.toml trim --corner tt,ss_cold,ss_hot,ff_cold`) the nominal code at ff_cold with the reference at 0.85 moved from 1 to 2. Over the 100 samples the codes reach 0 at that end and 15 at ss_hot with the reference at 1.15, with errors of -2.4 to +0.8% on code 0 and -2.0 to +5.0% on code 15, both within the target. The share of sixteen is kept. The 10 GΩ node shunt stays in the configurations, and whether the extracted core finds its operating points without it was not run.

**Operating point of the follower start-up bench at ff_cold.** The first whole sign-off run after the trim change lost the operating point of bench follower_startup at ff_cold, with 'temperature limiting function received NaN' in the HBTs' self-heating model. Nodesets of 0.1 V on Q1's emitter and the choke's end, inside the LNA cell, give the operating point at every corner.

## Extracted core

**Trim too slow for the FSM on the extracted core.** With the extracted core in place of the schematic (C only, coils reattached), the trim bench at tt ended at code 8 with an error of +5.1%, against code 7 and +0.5% on the schematic, and a strobe 360 ns after each code step gave code 7 and +0.6%. A code step switched a DAC group's gates from vdd to pbias, and their charge lifted pbias, which the generator's loop (about 2 MHz of unity gain) restores with a time constant near 60 ns at tt and 150 ns at ss_hot. The extracted gate lines carried 47 to 87 fF of wiring beside the gates, which doubled the step on pbias, so at the strobe 160 ns after a step the replica still read 3.7% low and the search kept bits it should have cleared. A smaller base capacitor (5 pF) did not change it, and a four times stronger amplifier tail in the generator lost its operating point (the base line rose to 1.16 V). The DAC now steers current. Every unit's gate stays on pbias, and each switched group has its own drain, which a pair of PMOS switches (0.5 µm of width per unit, bulk on vdd) steers to the DAC node or to a sink. On the extracted core the trim bench then gives code 7 and +0.11% at tt and code 9 and -0.93% at ss_hot, as the schematic does (`signoff sim signoff/ondrx24.toml trim --corner tt` and `--corner ss_hot`).

**Steering switches starved at ss_cold.** The steering pairs were first planned as NMOS. A reviewer who had no part in the change read it before it was built and found, on a bench of its own, that at ss_cold an NMOS switch whose source sits at the DAC node (0.40 to 0.51 V) has too little gate drive. The DAC lost 14% at code 8 and 21% at code 15, and code 8 gave less current than code 7. PMOS switches hold each group's drain one V_SG above ground whichever way it steers, and lose at most 1.2% against gate switching at ss_cold, the same for every group, so the trim absorbs it. The mean trimmed error at tt moved from +0.5% to +0.1%.

**Sink closing before the first trial.** The groups steered off draw current only while the sink switch is closed, so mission mode keeps its supply power. The sink closes with replica_on, though, and the drains of every group steered off fall from vdd at that moment and move pbias by about 8 mV, one clock before the MSB trial. The same reviewer measured a replica error at the first strobe of 0.72% at tt and 1.48% at ss_hot from that step. The FSM now waits 16 cycles after replica_on rises before it applies the MSB trial (WakeCycles in rtl/trim_fsm.sv, checked by tests/fsm/trim_fsm_tb.sv), so a search takes about 55 cycles. Leaving test mode opens the sink and moves pbias the other way, so the receiver bench lets mission mode settle for 400 ns before it averages Q1's current.

**Operating point lost on the extracted core.** The extracted core carries none of the nodesets of its blocks. One mismatch sample at tt of the trim bench then lost the operating point of a trial, and in a 100-sample run 8 samples lost the mission-mode operating point, each time at an HBT of Q_rep, whose emitter floats while the replica switch is open. Nodesets on Q1's emitter, the choke's end and the base line, given in ondrx24_analog, restore the first case. The first sign-off run on the extracted core then lost the operating point of every bench at ff_cold, at Q_rep again, and nodesets on the DAC node and the follower's output restore it. The mirror brings those two nets out to the core's level, so that the extraction keeps their names. A shunt of 1 TΩ on every node (ngspice's rshunt, in the configuration's options) restored the second, but the next 100-sample run at ss_hot with the reference at 1.15 lost the operating point of sample 68 in its first trial, at the generator's Q_b and then at Q_rep. A shunt of 10 GΩ, which draws 0.1 nA at 1 V, gives that sample its operating point (code 15, +1.68%), where 500 DC iterations, or with them 50 gmin and source steps, did not, and the configuration holds it. It took the operating point of bench follower_startup at the crossing ff_wcs_passives, though, which 1 TΩ and no shunt both gave (doc/crossings.md). A shunt of 100 GΩ gave both on their saved decks, but it has not been through a sign-off run or the 100-sample runs. Each was run on the saved deck of the failing case.

**Layout behind the netlist.** R_D had been raised to 12 kΩ (l = 46 µm) in the netlist after the core was drawn, and the drawing still held 22.9 µm. The lvs match found it once the estimated wire loads had left the schematic files. R_D is now drawn as two halves in series, since one would not fit the row's height.

**Estimated wire loads against LVS.** signoff's lvs check refused the ideal capacitors that stood for the wiring in the schematic files. They left the schematic files when the macro moved to the extracted core, and lvs passes.

**Noise figure at ss_hot on the extracted core.** With the ICR retuned by `make icr` from the extracted collector (29.8 fF) and quad input (16.6 fF) at the script's centre of 25.8 GHz, the DSB noise figure at ss_hot was 8.75 dB against the 8.5 dB that the corners are closed to. A higher centre raises the gain at 24 GHz at ss_hot but tilts the band at ff_cold. Each attempt was run with `signoff sim signoff/ondrx24.toml noise rfgain --corner ss_hot` and `rfgain --corner ff_cold` on the extracted core.

| attempt | change | nf_dsb_db at ss_hot | droop at ss_hot | droop at ff_cold |
|---|---|---|---|---|
| 1 | centre 25.8 GHz (L1 1.092 nH, L2 0.700 nH, cmim 5.08 µm) | 8.75 | 2.48 | 2.16 |
| 2 | centre 26.2 GHz | 8.43 | 2.46 | 2.82 |
| 3 | centre 26.6 GHz | 8.24 | 2.44 | 3.48 |
| 4 | centre 26.0 GHz | 8.52 | 2.47 | |
| 5 | centre 26.0 GHz and R_D 16 kΩ | 8.47 | 2.47 | 2.49 |

The rfgain run at ff_cold of attempt 4 lost its operating point before the shunt was added. A choke of 1.2 nH at 25.8 GHz gave 8.56 dB, but the choke's resistance is part of the trim's branch ratio, so it was not taken. The kept circuit is attempt 5 (L1 1.075 nH, L2 0.694 nH, cmim 5.05 µm, R_D 16 kΩ), whose margins to the corner targets are thin.

**Emitter wiring.** The first drawing put about 31 fF of wiring on Q1's emitter node, which the choke would have to tune out. C_in beside the array and a strap inside the array's row bring it to 24.1 fF. The collector carries 7.1 fF and each quad input 4.1 fF.

## Trim logic and comparator

**Reset never seen.** A reset held low from time zero gave Icarus no falling edge, so the FSM never reset. The reset test starts rst_n unknown and drives it low at 1 ns.

**Bridge delays.** d_cosim's output delay defaults to 1 ns. It is set to 100 ps. The input bridges use one threshold at 0.6 V, since a gap between two thresholds gives unknown bits that the FSM clock could take as edges.

**Inputs pulled down at the strobe.** A strong StrongARM tail pulled both inputs down by 0.4 V at the strobe, which would saturate Q_rep. A weak tail (1u/2u) fixed it and cut the latch's share of the offset from 0.11% to 0.04%.

**One-sided decisions.** An SR latch of NAND gates wired straight to the StrongARM loaded its two nodes differently with the stored bit, so every decision went one way. Equal inverters now drive a NOR latch.

**Unequal source impedances.** With the tester's capacitance on iref and none on the replica node, a disturbance common to both inputs became a differential error, and +0.5% of I_REF was misread. A static preamplifier with 0.6 pF on each output keeps the latch's kickback off the inputs. Its 22 kΩ loads give a gain of 5.4.

**Latch at its metastable point.** The operating point left the SR latch balanced, drawing 53 µA. A `.nodeset` inside the subcircuit first started it cleared, but a drawn and extracted cell keeps no nodeset. A PMOS (2/0.13) now pulls held_n to vdd while replica_on is low, which clears the latch in mission mode and in standby and fights nothing, since strobe is low then. At 0.9 µm it was the narrowest that flipped a held decision at every corner. On a deck of the comparator alone with replica_on and strobe low and no nodeset, the operating point drew 0.91 nA at tt with the device and 47.3 µA without it, with both latch nodes at 0.65 V, and 112.6 µA at ff_cold. The comparator bench had started the latch opposite to its first case with an `.ic`, which the device now overrides, so the bench starts from the cleared latch and times the decision only in the cases that flip it. Row comparator_wake holds at every corner with the same decision delays as before (4.25 ns at tt, `signoff sim signoff/ondrx24.toml comparator --corner tt`).

**Comparator on in mission mode.** The static preamplifier drew 36 µA with test_mode low, and the power bench left the tester's 0.29 mA sinking through R_C, so it read 1.25 mW. The preamplifier's tail now opens with replica_on, and every bench opens the iref pin in mission mode. Supply power at tt is 0.856 mW (bench power). The comparator bench raises replica_on at the start of each run and strobes 160 ns later, the FSM's first settling window, and the comparator resolves 0.5% of I_REF both ways from that strobe on at every corner.

## Standby

**Start-up kicking in standby.** With pbias pulled to vdd, Q_a carries nothing, so the generator's start-up sees a dead generator and its kick pulls pbias down against the standby pull-up. A copy of the generator with the start-up left in its mission-mode form drew 21.7 µA in standby at tt (`signoff sim signoff/ondrx24.toml standby --corner tt` on a copy with tests/faults/standby_start_kept.patch applied). The start-up's pull-up now takes standby on its gate and an NMOS holds the start node low, and the standby current at tt fell to 0.033 µA. The patch stays as the planted fault fault_standby, caught by row standby_current_tt.

**Search started on a waking bias.** The trim FSM at first waited 16 cycles after test_mode, which after standby strobes the first trial while the base line is still charging. On a copy of the FSM with the wait after standby cut to one cycle, the receiver bench with test mode raised in standby and standby falling at 200 ns ended at code 15 and +23.5% at ss_cold (`signoff sim signoff/ondrx24.toml receiver --corner ss_cold --at standby_fall=200n`), against code 10 and 3.40% with the wait of 128 cycles.

**Pull-up against the wake-up.** With Q1 at 0.87 mA the wake-up is set by the base line's 22 pF on the follower's 20 µA pull-up, which leaves Q1 off for the first 0.7 to 1.3 µs after the fall. At that size Q1's current settles within 2% in 1.66 µs at ss_cold and 1.68 µs at ss_hot, inside the 2 µs budget, and the follower's phase margin stays at 84.0° or more. Under 20 mV of supply ripple at 10 MHz Q1's current swings by 0.87% at tt and 1.26% at ss_cold (bench supply_ripple). So the pull-up keeps its size, and the 1 µs goal is missed, which about 1.7 times its current at ss_cold would reach at a cost to both. All figures are from the sign-off run on commit 9c85f7c.

**Replica's emitter held in standby.** A reviewer who had no part in the standby mode found that the PMOS that holds Q_rep's emitter at vdd in mission mode kept it there in standby, with the base line at vss. It leaked 30 nA at tt through the open 480 µm replica switch, 92% of the standby current, and 1.8 µA at ff and 85 C, and it held Q_rep's emitter junction reverse-biased by the whole supply for as long as standby lasts. A PMOS in series with the hold now opens in standby, and the emitter falls to vss through the switch. The standby current is now 3.0 nA at tt and 4.8 nA at ss_hot, against 32.6 and 40.6 nA, with the trim, the wake-up and the core's drc and lvs as they were (`signoff sim signoff/ondrx24.toml standby trim --corner tt,ss_cold,ss_hot,ff_cold --samples 0` and `signoff run signoff/ondrx24_core.toml`).

## Drawn blocks

**Generator's starting point once drawn.** An extracted cell keeps none of its nodesets, so the generator's drawn part is the subcircuit vbe_bias_core with its branch nodes diode and resistor as ports, and its starting point sits one level above it in vbe_bias, which joins the amplifier's output to pbias and which the macro and the block benches instantiate. Magic's extraction keeps the schematic's net names, so the nodesets on the amplifier's inner nets load, tail and start still reach them. The drawn generator found its operating point at tt and ff_cold in bias_loop and startup (`signoff sim signoff/ondrx24.toml bias_loop startup --corner tt,ff_cold`).

**Resistors too long for a row.** The two R_1 of 454 µm and r_on of 125 µm are drawn as equal rppd segments in series, which LVS merges. The kit's rppd PCell with seven bends of 15.625 µm extracted as 134.52 µm against the schematic's 125 µm and failed LVS, and the kit's model adds about 1.26 µm of length for each bend. Segments 0.4 µm apart broke pSD.b and EXTB.b, and segments of 14.167 µm put shapes off the 5 nm grid, while a last segment that took the remainder broke Sal.d at the step between heads. The segments now stand at the generator's pitch with equal lengths on the grid, within 0.1% of the schematic's total. The 18 extra heads of each R_1 lower I_B by about 0.5%, to 19.27 µA against 19.37 µA at tt in the contract's copy (bench bias_current).

**Metal pads on narrow fingers.** A square Metal1 pad on a 0.3 µm finger gave 0.085 µm² against the 0.09 µm² of M1.d. rows.py now draws it 0.32 µm tall. The start-up's 20 µm pull-up stood too far from a well tie for LU.a and now sits between two ties.

**Comparator's latch nodes unequal.** The first drawing of the comparator took the channel's default track order and missed its own row at ss_hot, where every case at +0.5% of I_REF read low. In the extraction drain_set carried 14.17 fF against drain_clear's 12.60 fF, latch_set coupled 4.32 fF to strobe against latch_clear's 1.80 fF, and the set buffer's output ran across the whole StrongARM to the NOR latch. The NOR latch is now split into its two halves at the two ends of the mirrored StrongARM, and the twins' tracks lie at equal distances either side of strobe's. The drain nodes then carry 22.98 and 22.29 fF and the latch nodes 41.02 and 40.99 fF, and the row holds at every corner (`signoff run signoff/comparator.toml`). The drawn comparator resolves 0.2% of I_REF both ways at every corner, and at ss_hot it misses 0.15% in the high direction, where the schematic resolves 0.05%. So the drawing leaves a systematic offset of about 0.15 to 0.2% against the 0.6% that the error budget of the plan's review gives the comparator (Design review, Review of revision 2, finding 9).

**Sign-off time with the blocks drawn.** With the three blocks drawn and simulated from Magic's extraction, `make signoff` took 25.9 minutes here against 14.0 minutes before, and its benches 141.9 CPU-minutes against 76.6. A 20 ns transient of the conversion gain bench at tt ran the same 20,014 time points and 62,350 Newton iterations with and without the drawn generator, but Sparse's factorisation took 41.9 s against 13.3 s, from the fill that the generator's coupling capacitors bring into the macro's matrix (`rusage all` in a copy of benches/cg.sp). KLU factorised the same matrix in 4.3 s and ran the bench in 61 s against 116 s, but the operating points of rfgain, two of the trim's 20 mismatch samples and the model's trim runs at the skewed references then failed with 'timestep too small', so the solver stays Sparse. The macro now simulates the generator and the quad bias with each capacitor between two of their own nets moved to vss with its value kept on both nets (tools/merge_fingers.py --ground-coupling), which cut the bench at tt from 116 s to 73 s and moved its conversion gain by 0.0001 dB. The comparator keeps its couplings, since the balance of its latch nodes depends on them. The clean-clone `.ci/run` on commit 10fbac0 then took 16.6 minutes, with 79.5 CPU-minutes of benches against 76.6 before the blocks were drawn.

**Slower wake-up with the generator drawn.** With every block drawn, Q1's current settles within 2% after standby's fall in 1.78 µs at ss_hot against 1.68 µs on the schematics (the sign-off runs on commits 10fbac0 and 9c85f7c), and over 100 mismatch samples at ss_hot its mean + 3σ is 1.96 µs against 1.85 µs (`make standby-mismatch`). The 2 µs limit holds with 0.04 µs to spare at 3σ. The cause was not isolated between the generator's start-up on its extracted nets and the drawn blocks' wiring.

**Two drawings built at once.** A clean-clone run on commit dc6c2a5 failed two planted faults whose builds redrew the comparator and the quad bias side by side, with "No such file or directory: '/tmp/ptap1_code_pre.py'". The kit's PCell loader writes each PCell's code under one fixed name in the temporary folder and deletes it after loading, so one KLayout run deleted the other's file. Every drawing now runs with a temporary folder of its own (LAYOUT_KLAYOUT in layout/layout.mk), and `make -B -j4 layout` builds the four drawings at once unchanged.

**Replica of the quad bias against one finger.** A 100-sample run of the quad bias bench at tt on the drawn block read a sigma of 10.4 mV in V_G less a bench-side finger's threshold, from -10.6 to +46.0 mV, against the row's window of 0 to 50 mV. It compares the replica of one 2 µm finger with one other finger, while each quad phase is 20 µm of gate, so the replica's own share is about 7 mV. The replica is not enlarged here, and no row judges this spread.

## Model

**Model gain 1.4 dB low.** The ICR was fitted from the RF gain with the quad held on, where its input is a conductance, and the model at first kept that load. While it switches, the quad's input takes less conductance. The model bench measures the switching quad's input admittance on the core driven from 500 Ω (benches/model/quad_if.sp), and the model swaps the held admittance for it, which brings the model within 0.31 dB of the transistors at every corner (the sign-off run of the datasheet).

**Noise source at 290 C.** Reading the source resistor's temperature after `destroy` returned -273.15, and the source's dtemp then put it at 290 C, so the model's noise figure read about 1 dB high. The noise deck runs an operating point first, and the bench checks that the source sits at 16.85 C.

**Notes inside echoed lines.** ngspice writes notes such as the start of gmin stepping on stderr, and with both streams in one log a note fell inside a line of the trim table, so the fit refused the table at ss_hot with the reference at 1.15. The bench keeps each run's stderr in a file of its own.

**String parameter in Icarus.** Icarus 13 does not pass a string parameter on to an instance, so the model's top could not hand the current table's path to the trim loop. The path comes in as the macro MODEL_CURRENT_TABLE.

**Fifth-order term.** A third level at -22 dBm moved the model's IIP3 by 0.03 dB at tt and added 72 s, so the compression fit takes -40 and -26 dBm only.

**Input match of a broken circuit.** With the ICR's centre tap swapped in a trial patch, the fit placed the input match at 2.5 THz and the model's time step could not follow it, so it printed NaN. The fit now refuses a match outside 5 to 100 GHz or with a Q below 0.05.

**MSB trial read high at its strobe.** After the share of sixteen units, the clean-clone CI run on commit 8fc5726 failed row trim_code_model at ff_cold with the reference at 1.15, where the transistors' search reached code 7 and the model's code 8. Code 8 settles 0.28% below the reference there, but the MSB trial steps the DAC by eight units from code 0, and the base line slews for about 50 ns and then overshoots. A copy of the model bench's trim deck on that run's netlist read the replica 0.76% above its settled value at the strobe, 160 ns after the step. The steps of the later trials, four units or less, left at most 0.09% at ff_cold and 0.36% at ss_cold (8 to 12, 8 to 4, 12 to 10, 4 to 6 and 0 to 4). The transistors' search now also reads the drops across R_C at its MSB trial's strobe (benches/common/comparator_search.inc, which the trim bench prints as replica_at_strobe and reference_at_strobe), and the model's trim loop takes that trial's current from them (MsbResidual in model/trim_loop.sv), while it takes the later trials as settled. The FSM bench keeps the loop's default of no excess.

**Planted fault that the model missed.** Ten times the damping resistor's length moved IIP3 to -9.96 dBm at tt, which no row catches. The planted circuit fault is the quad bias's drop resistor typed as 85 µm, which takes IIP3 at ff_cold from -10.93 to -13.87 dBm.

**IIP3 short of -9 dBm at the cold corners.** On the circuit of commit b1a3bd1, with a share of eighteen units, the model's IIP3 was -9.74 dBm at tt, -8.57 dBm at ss_hot, -10.21 dBm at ss_cold and -10.93 dBm at ff_cold, against the -9 dBm that the corners are closed to. `make compression-stages` runs the model bench at the four corners and fits each stage's fundamental at -40 and -26 dBm from the same level runs (tools/compression_stages.py). Each figure below, from that run, is the IIP3 that the chain would have if it ended at that stage.

| stage | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| input current | -7.71 dBm | -8.66 dBm | -6.26 dBm | -9.27 dBm |
| Q1's collector | -8.73 dBm | -9.63 dBm | -7.75 dBm | -9.82 dBm |
| quad input | -8.73 dBm | -9.54 dBm | -7.75 dBm | -9.87 dBm |
| IF output | -9.71 dBm | -10.17 dBm | -8.54 dBm | -10.90 dBm |

The input current alone stays below -9 dBm at ff_cold and ss_cold, so no change behind Q1 brings the chain there at the cold corners. R_E holds Q1's DC current, as the trim's branch ratios need, so the signal that the emitter's exponential rectifies lowers its large-signal transconductance, and the cold corners' smaller V_T makes the same swing a larger part of it. Three attempts were run at ff_cold on the model bench's level deck with the netlist edited, and read with tools/compression_stages.py, where the kept circuit gives -10.90 dBm at the IF output.

| attempt | change | IF output IIP3 | conversion gain at -40 dBm |
|---|---|---|---|
| 1 | quad bias drop resistor r_drop 4 µm and 13 µm long in place of 8.5 µm | -10.84 and -10.96 dBm | 16.19 and 16.47 dB |
| 2 | IF series resistors R_X twice as long in the extracted core | -10.87 dBm | 16.02 dB |
| 3 | Q1's current 22% higher, fused code 8 in place of 4 | -10.32 dBm (input current -8.26 dBm) | 16.97 dB |

The quad's gate level and its IF load move the intercept by less than 0.1 dB. The current buys about 0.6 dB for 22%, so -9 dBm would take about twice Q1's current, which the 0.9 mW that the power is closed to at tt does not allow (0.854 mW now). That circuit stayed at -10.93 dBm. The share of sixteen units that came after it lands ff_cold on code 5 in place of 4, and the sign-off run on commit 208e4c1 gives -10.77 dBm there, 1.23 dB above the specification's -12 dBm. It stayed in signoff/pending until the linearity change below.

## Linearity

**IIP3 raised with Q1's current.** The model's IIP3 at ff_cold was -10.77 dBm (sign-off run on commit 208e4c1), and the corners are closed to -9 dBm on the transistor two-tone with NF at most 8.7 dB, power at most 1.3 mW at tt, S11 at most -12 dB, droop at most 2.5 dB and conversion gain at least 10 dB. Q1's input current sets most of the intercept (IIP3 short of -9 dBm at the cold corners, Model), so each attempt raised Q1's current by 1.5 within the power. Each was judged with `signoff sim signoff/ondrx24.toml BENCH --corner C` on the extracted core of a scratch copy (model at ff_cold, noise at ss_hot, s11 and rfgain at ss_hot and ff_cold, power at tt, headroom at ss_cold).

| attempt | change | model IIP3 at ff_cold | NF at ss_hot | worst S11 | power at tt | V_CB at ss_cold |
|---|---|---|---|---|---|---|
| 1 | Q1 of twelve units at 72.5 µA, three R_E units, a 19 Ω series input resistance, choke 0.95 nH, ICR retuned by `make icr` | -6.44 dBm | 9.63 dB | -15.2 dB (ss_hot) | not run | not run |
| 2 | Q1 of eight units at 109 µA, the mirror, DAC and reference scaled by 1.5, a 14 Ω series input resistance, choke 0.95 nH | -7.63 dBm | 8.42 dB | -15.6 dB (ff_cold) | 1.259 mW | 0.090 V |

Attempt 1 kept the units' density, but four more units put 43.9 fF on the collector in place of 29.8 fF. The ICR's primary fell to 0.78 nH and its source resistance from 774 to 563 Ω, the conversion gain at ss_hot to 10.67 dB, and the noise figure at ss_hot passed the specification's 9 dB. A reviewer who had no part in it found the same on runs of its own (9.38 dB at ss_hot) and that the planted IIP3 fault would no longer fail its row. Attempt 2 keeps Q1's eight units, so the collector and the ICR stay as they were, and moves every HBT of the mirror to 109 µA a unit, so the branch ratios still follow unit counts. Q1's R_E is three units in parallel with the 14 Ω choke, Q_ref's six steps of two units in parallel (eight times Q1's branch), and Q_rep's four units in parallel in series with a share of eight. The DAC's units, switches and sink grow by 1.5, and the tester's reference becomes 0.435 mA through R_C units 1.5 times as wide, so the drops across R_C stay at 0.29 V. The series input resistance carries no DC, so it leaves the trim and V_CB alone.

**Droop at ff_cold with the higher current.** Attempt 2 read 2.58 dB of droop at ff_cold, with the lowest gain at 21 GHz. Each change below was run with `signoff sim signoff/ondrx24.toml rfgain --corner ff_cold,ss_hot` on a scratch copy.

| change | droop at ff_cold | droop at ss_hot | conversion gain at ss_hot |
|---|---|---|---|
| choke 0.85, 1.05 and 1.2 nH | 2.57 to 2.60 dB | 2.39 to 2.49 dB | |
| C_in 36 and 42 µm | 2.58 dB | 2.44 and 2.47 dB | |
| series resistance 10 and 19 Ω | 2.57 and 2.60 dB, S11 -13.5 and -19.0 dB | 2.43 dB | |
| damping rppd 6 and 7 µm long | 2.63 and 2.70 dB | 2.52 and 2.67 dB | |
| damping rppd 4.5 µm long | 2.50 dB | 2.22 dB | 12.29 dB |
| ICR centre 25.8 GHz, L1 1.10 nH | 2.35 dB | 2.43 dB | 12.29 dB |

The input network barely moves it. The band centre of 25.8 GHz is kept, since it leaves the damping and the gain as they were. The noise figure at ss_hot is then 8.52 dB. design/icr.py now centres at 25.8 GHz, and tests/test_icr.py holds the netlist to it.

**Kept circuit on the transistor two-tone.** Attempt 2 with the ICR at 25.8 GHz and the DAC unit below, on commit 741f0d7, gives a transistor two-tone IIP3 of -7.27 dBm at ff_cold and -6.70 dBm at tt at -40 dBm per tone (doc/two_tone.md), against -10.73 and -9.91 dBm before the change, so -9 dBm is reached with the first attempt that kept the noise figure. On commit 3d6b8e0 the same window gives -5.72 dBm at ss_cold and -5.98 dBm at ss_hot (doc/two_tone.md).

**Two-tone window at ss_hot.** With the window from 300 ns the first tone alone left -123.7 dBV in the bins at 190 and 210 MHz at ss_hot, only 16.6 dB under the products, against 20 dB required. The residue is not a drift of the DC, since a fit with a ramp and a parabola leaves it where it was, and it falls from ±10 to ±20 MHz about the tone. Fits of the tone's amplitude in 20 ns blocks of that record show the gain still falling, by 77, 66, 56 and 47 ppm a block, a time constant near 120 ns, and near 80 ns at tt and ss_cold. That is far longer than the thermal time constant of an npn13G2 unit in the kit's model (about 5 ns), so it is electrical. A run of the first tone alone at ss_hot that stored the bias nodes over the whole 600 ns, at a 2 ps step, shows where it comes from (two_tone_single with the nodes saved, on a copy of the configuration, commit f495e7f). Averaged over 20 ns blocks, pbias starts 1.25 mV under its value at 600 ns and Q1's emitter 1.19 mV above it, and pbias, the emitter, the quad's gate bias, the collector and Q1's current all relax together with a time constant of 113 ns between 200 and 300 ns. That is the generator's loop restoring pbias, whose time constant is near 60 ns at tt and 150 ns at ss_hot (Trim too slow for the FSM on the extracted core). The decks now store the 100 ns after the first 500 ns, four time constants at ss_hot. With that window (commit 7403a20) the residue at ss_hot is -137.9 dBV, 31.2 dB under the products, and the IIP3 there is -5.87 dBm (doc/two_tone.md).

**Two-tone convergence at ss_cold.** At ss_cold the transistor two-tone's products at -40 dBm per tone keep moving with the tolerances and the step, while at the other three corners the tight run moves them by 0.03 to 0.24 dB. Three attempts are recorded in doc/two_tone.md. With the window from 300 ns the tight run moved the lower product by 0.63 dB (build/tt2). With the window from 500 ns, which settled it by 53 dB, it moved by 0.56 dB (build/tt3). A third step from 300 ns, reltol 1e-6, vntol 10 nV, abstol 0.01 pA and a 0.25 ps step, moved it by 0.48 dB more, and the step halved alone by 0.75 dB (build/exp). The products do not shrink their moves by four for each halving of the step, as the trapezoidal rule's error would, and the first tone alone leaves only -158 dBV in their bins, so the error belongs to the two tones together. Runs at the tight tolerances with `trtol=1e6`, which leave every step at its largest, move the products by at most 0.20 dB from 1 to 0.5 ps and 0.24 dB from 0.5 to 0.25 ps (doc/two_tone.md, Third step at ss_cold), so the steps that ngspice's truncation control cuts short are the likely cause. The decks of `make two-tone` now take that uniform step, with the tight tolerances, and judge convergence by the step halved on the same tolerances. On them ss_cold's half step moves the products by 0.137 dB and every check holds, with an IIP3 of -6.18 dBm at -40 dBm per tone (doc/two_tone.md, Uniform step at ss_cold).

**DAC unit against the generator's mirror.** A DAC unit of 2.325 µm, 1.5 times the former one, gave 4.80 µA in place of 4.65 µA against the generator's 5 µm mirror, 3% less than 1.5 times the former unit's 3.30 µA. A reviewer who had no part in the change found that it moved every code's threshold up by 0.8 code, so that the code-15 trial at ss_hot with the reference at 1.15 was only 0.34% above the reference. With a unit of 2.4 µm the trim bench at the four corners and three skews gives codes 2 (ff_cold, 0.85) to 14 (ss_hot, 1.15) and errors within 3.7% (`signoff sim signoff/ondrx24.toml trim --corner tt,ss_cold,ss_hot,ff_cold --samples 0`).

**Input compression beyond the bench's levels.** With Q1 at 0.87 mA the gain at -18 dBm had fallen by less than 1 dB, so the p1db bench failed its measurement. It now runs levels up to -10 dBm.

**Noise bench without the node shunt.** With the 10 GΩ shunt gone, the noise bench's operating point at ss_cold diverged, on the circuit before the linearity change too. The operating point that reads the source's temperature followed the mission-mode transient without a reset, so Newton's method started from the transient's last point with the LO running. A reset before it starts it from the nodesets, and the bench gives 5.52 dB at ss_cold on the circuit before the change (`signoff sim signoff/ondrx24.toml noise --corner ss_cold`).


**Startup bench without the node shunt.** The first clean-clone run after the shunt left (commit 741f0d7) failed row bias_startup at ss_cold, where the startup bench's load HBT stopped with 'timestep too small' 143 ns into the fast ramp. On a copy of that run's deck, Gear integration and a 2 ns time-step limit each gave the ramp (0.156 µs to 98%). The bench takes Gear for that ramp, and settles within 0.48 µs at the four corners (`signoff sim signoff/ondrx24.toml startup --corner tt,ss_cold,ss_hot,ff_cold`).
