# ondrx24 datasheet

ondrx24 is the I-path receive macro of a 24 GHz short-range radar sensor on IHP SG13G2 at 1.2 V. The 50 Ω antenna signal enters a common-base HBT LNA through an on-chip capacitor. A pair of inductively coupled resonators (ICR) carries the collector current to a passive nMOS quad and turns it differential, and the quad delivers a differential IF into an rppd and cmim load. A V_BE/R generator with a delta-V_BE/R share sets the bias with near-zero drift, and a 4-bit current-steering DAC sets the LNA current through a degenerated HBT mirror. For production trim a replica of the LNA is compared with the tester's reference current on a StrongARM comparator, and a successive-approximation FSM searches the DAC code and holds it for fusing. The ICR follows "A 1.2-V 5.2-mW 20-30-GHz Wideband Receiver Front-End in 0.18-um CMOS" (Li, Kuo and Kuo), Sections II and III.

![drawn blocks](layout.png)

Every analog block is drawn. The picture shows the core (LNA device, mirror and DAC, quad and IF load, 630.9 by 147.9 µm) above, and below it from the left the V_BE/R generator (148.1 by 71.3 µm), the quad bias (84.7 by 44.8 µm) and the comparator (295.6 by 115.8 µm). The coils are lumped models with a Q of 10 at 24 GHz outside the core.

## Ports

| port | direction | level | description |
|---|---|---|---|
| rf_in | in | 50 Ω, 0 V DC | RF input, coupled on chip through a 14 Ω series resistance and C_in (1.5 pF) |
| lo_p, lo_n | in | 0.4 V peak per side behind 50 Ω | LO at 23.9 GHz, coupled on chip |
| if_p, if_n | out | 0 V common mode | differential IF |
| iref | in | 0.435 mA sunk | the tester's reference current in test mode, open in mission mode |
| clk | in | vdd logic | trim clock, 50 MHz |
| rst_n | in | vdd logic | reset, asserted low asynchronously, released in two clock cycles |
| test_mode | in | vdd logic | trim request, synchronised in two flip-flops |
| standby | in | vdd logic | standby when high, which turns every bias off and stops the trim at once and is released through two flip-flops, after which a search under test_mode waits 128 cycles (2.56 µs at 50 MHz) for the bias to wake. It has no pull inside and must be driven |
| fuse_code[3:0] | in | vdd logic | fused DAC code in mission mode |
| quad_hold[1:0] | in | vdd logic | test only: 01 holds the lo_p gates on and the lo_n gates off, 10 the reverse, 11 turns all four off, 00 is normal operation |
| trim_code[3:0] | out | vdd logic | code found by the search |
| trim_done | out | vdd logic | search complete |
| vdd, vss | supply | 1.08 to 1.32 V | |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| RF source | 50 Ω, 21 to 27 GHz |
| LO | 23.9 GHz, 0.4 V peak per side open circuit behind 50 Ω, differential |
| IF load | 0.3 pF per side |
| reference current | 0.435 mA into iref in test mode |
| trim clock | 50 MHz |

Conversion gain is the differential IF voltage at 100 MHz over the incident RF voltage (half the source EMF).

## Results

The figures come from `signoff run signoff/ondrx24.toml` inside `make test`, run by `.ci/run` in a fresh clone of commit 10fbac0, over the four corners of the specification: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -40 C), with wcs passives and HBTs at the slow corners and bcs at the fast one. The source column says what was simulated. Extracted is every drawn block from Magic's extraction (capacitance only) with the coils reattached, or a bench of the drawn generator or comparator alone. Schematic is a bench of the mirror and the LNA from their netlists around the drawn generator. Model is the real-number model fitted at the same corner, logic is an Icarus bench and flow is the OpenROAD run. The margin is the distance of the worst corner from the limit.

| figure (bench) | limit | typical | worst (corner) | margin | source |
|---|---|---|---|---|---|
| whole circuit trimmed by its FSM, conversion gain at 24.0 GHz (receiver) | at least 8 dB | 14.31 dB, code 7 | 12.36 dB (ss_hot) | 4.36 dB | extracted |
| the same, LNA current after the tester fuses the code (receiver, project row) | at most 8% | 0.77% | 2.89% (ss_cold) | 5.11% | extracted |
| conversion gain at 24.0 GHz after trim (cg) | at least 8 dB | 14.33 dB | 12.39 dB (ss_hot) | 4.39 dB | extracted |
| RF gain droop at the quad input, 21 to 27 GHz (rfgain) | at most 3 dB | 2.06 dB | 2.41 dB (ss_hot) | 0.59 dB | extracted |
| highest S11, 21 to 27 GHz (s11) | at most -8 dB | -18.9 dB | -15.4 dB (ff_cold) | 7.4 dB | extracted |
| DSB noise figure at 24 GHz, estimate from .noise (noise) | at most 9 dB | 6.50 dB | 8.44 dB (ss_hot) | 0.56 dB | extracted |
| IIP3, tones at 24.10 and 24.11 GHz (model) | at least -12 dBm | -6.82 dBm | -7.56 dBm (ff_cold) | 4.44 dB | model |
| SFDR in a 300 MHz IF bandwidth, stretch (model) | at least 45 dB | 50.58 dB | 50.17 dB (ss_hot) | 5.17 dB | model |
| model conversion gain against the transistors (model) | at most 1 dB | 0.05 dB | 0.23 dB (ff_cold) | 0.77 dB | model |
| transistor trim code less the model's, reference at 0.85 and 1.15 (model) | 0 codes | 0 | 0 (every corner) | | model |
| LNA current error after trim (trim) | at most 8% | 0.70% | 2.86% (ss_cold) | 5.14% | extracted |
| the same over 20 mismatch samples (trim) | at most 8% | | 4.82% (ss_hot, sample 8) | 3.18% | extracted |
| the same with the reference at 0.85 and 1.15 (trim) | at most 8% | | 3.24% (ss_hot, 1.15) | 4.76% | extracted |
| nominal trimmed code, reference at 0.85, 1.0 and 1.15 (trim, project row) | 1 to 14 | 4, 7, 11 | 2 (ff_cold, 0.85) and 14 (ss_hot, 1.15) | 1 and 0 codes | extracted |
| LNA current error before trim at code 8, printed (trim) | none | 3.82% | 14.3% (ff_cold) | | extracted |
| supply power in mission mode, iref open (power) | at most 1.7 mW | 1.235 mW | tt only | 0.46 mW | extracted |
| Q1 base-collector reverse bias at DC (headroom) | at least 0 V | 0.290 V | 0.086 V (ss_cold) | 0.086 V | extracted |
| Q1 collector-emitter peak at -22 dBm (headroom) | at most 1.6 V | 1.27 V | 1.48 V (ff_cold) | 0.12 V | extracted |
| input 1 dB compression, stretch (p1db) | at least -22 dBm | -17.1 dBm | tt only | 4.9 dB | extracted |
| phase margin of the generator loop (bias_loop) | at least 45 deg | 88.7 deg | 86.3 deg (ff_cold) | 41.3 deg | extracted |
| bias settling after a supply ramp (startup) | at most 5 µs | 0.37 µs | 0.51 µs (ss_cold) | 4.5 µs | extracted |
| phase margin of the follower loop, test and mission mode (follower_loop, project row) | at least 45 deg | 84.9 deg | 83.9 deg (ss_hot) | 38.9 deg | schematic |
| LNA current settling after a supply ramp (follower_startup, project row) | at most 5 µs | 1.25 µs | 1.59 µs (ss_hot) | 3.41 µs | schematic |
| comparator resolves 0.5% of I_REF both ways 160 ns after waking (comparator, project row) | 1 | 1 | 1 (every corner) | | extracted |
| supply current in standby, from a transient entered from mission mode (standby, project row) | at most 1 µA at tt, 10 µA at every corner | 0.0035 µA | 0.0055 µA (ss_hot) | 0.996 µA at tt | extracted |
| Q1's current within 2% of its settled value after standby falls (standby, project row) | at most 2 µs, goal 1 µs | 1.36 µs | 1.78 µs (ss_hot) | 0.22 µs, goal missed | extracted |
| conversion gain 2 µs after standby falls against mission mode (standby, project row) | at most 0.5 dB | 0.0001 dB | 0.010 dB (ss_hot) | 0.49 dB | extracted |
| LNA current after a search asked for in standby, standby falling at 200 ns (receiver, project rows) | at most 8%, code 1 to 14 | | 2.89%, code 10 (ss_cold), 2.66%, code 10 (ss_hot) | 5.11% | extracted |
| swing of Q1's current under 20 mV of supply ripple at 10 MHz, printed (supply_ripple) | none | 0.97% | 1.38% (ss_cold) | | extracted |
| failures of the FSM against the model's code table (fsm_bench) | 0 | 0 | | | logic |
| unknown FSM outputs after reset (fsm_reset) | 0 | 0 | | | logic |
| router violations of the FSM at 50 MHz (flow) | 0 | 0 | | | flow |
| FSM setup slack with a 5% derate (flow) | at least 0 ns | | 11.36 ns (slow), 11.62 ns (fast) | 11.36 ns | flow |
| FSM hold slack with a 5% derate (flow) | at least 0 ns | | 0.309 ns (slow), 0.098 ns (fast) | 0.098 ns | flow |

The four circuit and logic faults are caught in the same run, each through the drawn block that it patches where it is a circuit fault. The comparator's output inverted (fault_circuit_trim) reads a trim error of 48.3% at ff_cold. The quad bias's drop resistor typed ten times too long (fault_circuit_gain) takes the model's IIP3 to -12.57 dBm at ff_cold. The FSM keeping the bit of the wrong comparator polarity (fault_logic) gives 2701 failures in the FSM bench. The generator's start-up left on in standby with its hold's gate on vss (fault_standby) draws 21.7 µA in standby at tt. The drawn blocks' configurations catch theirs in the same `make test`. Two quad gates swapped between the LO phases in the core's drawing (fault_layout) and the preamplifier's inputs crossed in the comparator's (fault_layout_comparator) fail LVS, and the quad bias's drop resistor typed ten times too long (fault_drop_length) takes V_G 139 to 192 mV below a quad finger's threshold. That run ended SIGNOFF PASS for all five configurations, and the whole `.ci/run` took 16.6 minutes on an idle machine with 79.5 CPU-minutes of benches over 167 runs, the longest 256 s.

The runs outside CI are recorded apart. The transistor two-tone (`make two-tone`, doc/two_tone.md) at -40 dBm per tone gives the IIP3 below, each settled and at a slope of 3 within 0.3.

| corner | transistors | model | model less transistors |
|---|---|---|---|
| tt | -6.70 dBm | -6.80 dBm | -0.10 dB |
| ss_cold | -6.18 dBm | -5.97 dBm | +0.21 dB |
| ss_hot | -5.87 dBm | -5.55 dBm | +0.32 dB |
| ff_cold | -7.27 dBm | -7.53 dBm | -0.26 dB |

Each is also converged, with the products moving less than 0.3 dB at the last step of the check. ss_cold was run on a uniform step, where halving the step moves them by 0.137 dB, and the model's figure there is that of the sign-off run on commit 9c85f7c. The other corners keep the runs of the earlier decks, whose check tightened the tolerances. Over 100 mismatch samples with every block drawn (the cases of `make trim-mismatch` on commit c52fc57, doc/trim_mismatch.md) the trimmed error's mean + 3σ is 6.78% at tt, 6.97% at ss_hot with the reference at 1.15 and 6.57% at ff_cold with the reference at 0.85. Every row was met at the four crossings (`make crossings`, doc/crossings.md), on the circuit before the standby mode and with the generator, the quad bias and the comparator as schematics, and the crossings were not run again since. The two-tone runs above and the gain curve below were also made with those three blocks as schematics.

## Curves

Each plot is drawn by tools/datasheet_plots.py. The shaded band is 21 to 27 GHz.

The conversion gain against RF frequency comes from bench gain_band outside CI, `signoff sim gain_band/ondrx24_gain_band.toml gain_band --corner tt,ss_hot,ff_cold --samples 0 -j 3 --out build/gain_band` on commit 4ec93b2, and from the model bench of the sign-off run on commit 741f0d7 (the same circuit), drawn with `python3 tools/datasheet_plots.py --run RUN --band build/gain_band --out doc`. `make gain-band` runs the same bench with a model bench of its own. The LO sits 100 MHz below the RF at every point. Each line is the model's gain, fitted at its corner. The points are the extracted core's conversion gain at 21, 24 and 27 GHz from bench gain_band, which fuses the code that the transistors' search finds, as bench cg does, and runs one transient at each frequency at -40 dBm. Its figures at 24 GHz agree with those of bench cg in the results table to within 0.01 dB.

![conversion gain against RF frequency](datasheet_gain.png)

The model's error is its gain less the transistors' at the same point.

| corner | RF (GHz) | model (dB) | transistors (dB) | model less transistors (dB) |
|---|---|---|---|---|
| tt | 21.0 | 13.80 | 13.19 | +0.60 |
| tt | 24.0 | 14.32 | 14.34 | -0.02 |
| tt | 27.0 | 12.52 | 12.43 | +0.09 |
| ss_hot | 21.0 | 14.48 | 14.08 | +0.41 |
| ss_hot | 24.0 | 12.55 | 12.38 | +0.16 |
| ss_hot | 27.0 | 11.51 | 11.50 | +0.01 |
| ff_cold | 21.0 | 12.61 | 11.81 | +0.80 |
| ff_cold | 24.0 | 15.96 | 16.17 | -0.20 |
| ff_cold | 27.0 | 13.90 | 13.85 | +0.05 |

Every point is within 1 dB. The model reads high at 21 GHz at every corner, where its curve rises by 1.4 to 2.5 dB per GHz, so its error there is that of a lower band edge about 0.3 GHz below the transistors'.

The other plots come from the folder of the sign-off run named above, and S11 comes from the extracted core.

![S11 against RF frequency](datasheet_s11.png)

![trimmed code against the reference current](datasheet_trim.png)

![DSB noise figure at 24 GHz](datasheet_noise.png)

## Standby

A presence sensor idles between bursts, so the macro has a standby mode. With standby high the generator's pbias is pulled to vdd, which turns off every copy of I_B, the generator's amplifier tail, the DAC and the follower's pull-up, and its start-up is held off. The base line and the quad gates are pulled to vss, so Q1, Q_ref and Q_rep carry nothing. The FSM drops replica_on and strobe at once, so the comparator and the replica are off, and a PMOS holds the comparator's latch cleared. The DAC keeps fuse_code. On standby's fall the generator's start-up and the follower bring Q1's current back, and the base line's 22 pF on the follower's 20 µA pull-up set most of the wake-up time.

The standby bench enters standby from mission mode 20 ns into a transient, reads the supply current over the last 100 ns of 2 µs in standby, and takes Q1's current for 3 µs after the fall with the LO off. The conversion gain 2 µs after the fall is read against mission mode at the same instant, with the LO and the tone started 20 ns before that instant in both runs, because a transient with the LO running from the fall would take hours. The table gives the figures of the sign-off run on commit 10fbac0. The standby current is that of the analog supply, since the benches simulate the FSM in Icarus and its standard cells' leakage is not in them.

| corner | standby current | wake-up of Q1's current | gain 2 µs after the fall | trim after standby |
|---|---|---|---|---|
| tt | 0.0035 µA | 1.36 µs | 0.0001 dB | |
| ss_cold | 0.0006 µA | 1.72 µs | 0.002 dB | code 10, 2.89% |
| ss_hot | 0.0055 µA | 1.78 µs | 0.010 dB | code 10, 2.66% |
| ff_cold | 0.0039 µA | 1.06 µs | 0.001 dB | |

![Q1's current after standby falls](datasheet_wake.png)

Over 100 mismatch samples at ss_hot, the corner that wakes slowest, with every block drawn (`make standby-mismatch` on commit 10fbac0), the wake-up's mean + 3σ is 1.96 µs (mean 1.78 µs, σ 0.060 µs, slowest sample 1.94 µs) and the standby current's is 0.006 µA. The drawn generator moved the mean from 1.67 µs on the schematics (the same run on commit 9c85f7c), so the 2 µs limit now holds at 3σ with 0.04 µs to spare, and the FSM's wait of 2.56 µs after standby with 0.60 µs. Q1's current overshoots to about 1.02 mA for some 100 ns as the follower takes over the base line from the pull-up. The 1 µs goal is missed at every corner. It would need about 1.7 times the pull-up's current at ss_cold, which was not tried, since the pull-up also sets the follower's loop and the supply rejection.

The average supply power below counts the mission-mode power of 1.242 mW for each burst and for the wake-up of 1.29 µs before it, and 0.0036 µW in standby, at tt in a frame of 1 ms. The wake-up draws less than the mission-mode power, so these are upper bounds.

| duty | average supply power |
|---|---|
| 1% | 14.0 µW |
| 10% | 125.8 µW |
| 100% | 1.242 mW |

## Trim procedure

The trim sets the LNA current to twice the tester's reference. It runs once on the tester at any supply and temperature in range, and the code found is fused.

1. Apply vdd, start the 50 MHz clock on clk, and hold test_mode and standby low. The bias settles within 5 µs of vdd reaching its range (rows bias_startup and follower_startup), and the FSM does not wait for it after a reset, so test_mode rises no earlier than 5 µs after vdd.
2. Drive rst_n low for at least one clock cycle, then high. The FSM leaves reset two cycles later, and the DAC takes fuse_code.
3. Sink 0.435 mA from iref, then raise test_mode. The replica and the comparator power up, and the FSM waits 16 cycles for the bias to recover before it tries the first bit.
4. Wait for trim_done. The search takes four trials of ten cycles each, and trim_done rises within 61 cycles (1.22 µs) of test_mode's rise, or within 171 cycles (3.42 µs) of standby's fall where test_mode rose in standby.
5. Read trim_code[3:0] while trim_done is high. The FSM holds it for as long as test_mode stays high.
6. Fuse the code and apply it on fuse_code[3:0].
7. Lower test_mode and release iref, which must then be left open. The DAC takes fuse_code, and the replica and the comparator switch off. This is mission mode, and it needs no clock.

If test_mode falls during a search, the DAC returns to fuse_code and trim_done stays low. Raising test_mode again starts a new search. Standby high stops a search at once in the same way. When standby falls with test_mode high, the FSM waits 128 cycles (2.56 µs) after its release for the bias to wake before the first trial. A reset alone leaves no such wait, so after a standby that ends while rst_n is low the tester keeps test_mode low for 2.56 µs after standby's fall. The search's MSB trial steps the DAC from fuse_code to code 8, and the model's code table takes that step from code 0, so fuse_code stays at 0 until step 6.
