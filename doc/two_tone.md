# Two-tone on the transistors

The specification's IIP3 row is a model figure, whose third-order term is fitted from single-tone level runs. The two-tone below measures the IIP3 on the transistors, with the core simulated from its extraction and the coils, the generator, the quad bias and the comparator as in the sign-off run. It runs outside CI, because one run takes longer than the whole sign-off.

Two tones of equal incident level at 24.10 and 24.11 GHz enter from the 50 Ω source of the bench, with the LO at 23.9 GHz and 0.4 V peak per side behind 50 Ω. The IF tones are at 200 and 210 MHz and the third-order products at 190 and 220 MHz, so every frequency of interest is a multiple of 10 MHz and one period of the record is exactly 100 ns. The macro is in mission mode at its fused code, after the operating-point search of the conversion-gain bench. The transient starts from the operating point with the LO and the tones on, runs for 600 ns on a uniform step and stores only v(if_p) and v(if_n) from 500 ns on. The runs before commit 7403a20 ran for 400 ns and stored the window from 300 ns, and the runs before commit f028e13 let ngspice's truncation control shorten the step. Each side gives IIP3 = P_tone + (P_fundamental − P_IM3) / 2, and the lower of the two sides is the figure.

## Runs

Each corner takes four runs, each a deck of its own that sets the tone level, the tone count and the step around a common body (benches/common/two_tone.inc and two_tone_window.inc). Every run takes reltol 1e-5, vntol 0.1 µV, abstol 0.1 pA and trtol 1e6. The last lifts ngspice's control of the truncation error, so that every step is the deck's step, since the steps that this control cut short moved the products by up to 3.6 dB (Third step at ss_cold).

| bench | tones | level per tone | step |
|---|---|---|---|
| two_tone_low | 24.10 and 24.11 GHz | -40 dBm | 1 ps |
| two_tone_high | 24.10 and 24.11 GHz | -35 dBm | 1 ps |
| two_tone_single | 24.10 GHz alone | -40 dBm | 1 ps |
| two_tone_half_step | 24.10 and 24.11 GHz | -40 dBm | 0.5 ps |
| two_tone_quarter_step | 24.10 and 24.11 GHz | -40 dBm | 0.25 ps |

Where the half step moves a product by 0.3 dB or more, two_tone_quarter_step halves the step again.

The tones enter as a Norton current across the source's 50 Ω, whose own tone is turned off, which is the same source as two voltage tones in series behind 50 Ω. The tolerances are set after the search's last reset, because ngspice's `reset` returns the options of the control section to those of the deck.

The IIP3 is trusted only where three checks hold at the corner.

| check | run | condition |
|---|---|---|
| settled | two_tone_single against two_tone_low | the first tone alone leaves at least 20 dB less in the bins at 190 and 210 MHz than the lower of the two products |
| converged | the last halving of the step on the same tolerances, two_tone_half_step against two_tone_low or, where it ran, two_tone_quarter_step against two_tone_half_step | each product moves less than 0.3 dB |
| third order | two_tone_high against two_tone_low | each product rises 3 ± 0.3 dB per dB of input |

A bias that still moves inside the window leaks into every bin of the fit, and the first tone alone shows how much lands 10 MHz either side of a tone, which is where the products of the two tones lie. The checks take the worse side of each pair.

## Measurement

`python3 -m measure two_tone` fits the two IF tones and the two products together with DC by least squares (model/figures.py, tone_amplitudes and iip3_dbm) over the whole periods of the 10 MHz spacing that end at the record's end, and prints each bin in dBV of the differential IF, the IIP3 and the window. It reads the tone level and count from the deck's log (tone_dbm, tone_count). Before the fit the record is interpolated onto a uniform grid of its median step. In the runs with the truncation control 0.3 to 1.5% of ngspice's 1 ps steps and 4.9% of its 0.5 ps steps were cut short, and on such uneven points a strong tone outside the fit's bins leaks into them. On the uniform grid over whole periods that tone falls out, and the measurement's tests hold a record with 20 mV of it and one step in twenty cut short to its known IIP3 within 0.02 dB. In the runs the LO's leakage at the differential IF is near -100 dBV, so both fits agree within 0.01 dB, and the grid guards against a circuit or corner with more leakage.

`tools/two_tone.py` gathers the four runs of each corner, and the quarter-step run where there is one, from the spec folders of the runs and prints the IIP3 at both levels and the three checks as `CORNER.NAME = VALUE` lines, each check with a pass figure of 1 or 0, and the count of missed checks. The converged IIP3 (iip3_converged_dbm) is that of the run before the last halving of the step. With `--unconverged` it prints only the corners that missed convergence and have no quarter-step run. The results before commit 7ee32de name the half-step run's figures by the tolerances (iip3_tight_dbm, tolerance_shift_db). It exits non-zero when a log, a record, a tone or a figure is missing, when a line is garbled, or when the runs do not share a window or a level.

    make two-tone

runs the four benches at tt, ss_cold, ss_hot and ff_cold (TWO_TONE_CORNERS) from two_tone/ondrx24_two_tone.toml, which includes the project's configuration and raises each bench's time-out, as many runs side by side as there are corners, on one thread each (TWO_TONE_JOBS). It then runs two_tone_quarter_step at the corners that the tool names with `--unconverged`, and the tool over both. On the uniform step a run at one tone level took about 25 minutes at ss_cold the half-step run 57 minutes and the quarter-step run 115 minutes (Uniform step at ss_cold). A single run is

    signoff sim two_tone/ondrx24_two_tone.toml two_tone_low --corner tt --out build/NAME

## Results

All runs below were made on the circuit of commit b1f5e93 with the decks of commit a83377a, each with `signoff sim two_tone/ondrx24_two_tone.toml BENCHES --corner CORNER --out build/NAME` and gathered with `PYTHONPATH=. python3 tools/two_tone.py SPEC... --corners CORNER`. They ran on a shared machine with a load of 8 to 16 on 8 cores, so the wall times are long for the work. The slope and the shift take the worse side. The search set code 5 at ff_cold and code 7 at tt.

| corner | level per tone | fundamental (dBV) | IM3 at 190 and 220 MHz (dBV) | IIP3 | wall time | benches run together |
|---|---|---|---|---|---|---|
| ff_cold | -40 dBm | -33.99 | -92.53, -92.65 | -10.73 dBm | 50 min | two_tone_low two_tone_high |
| ff_cold | -35 dBm | -29.06 | -77.16, -77.29 | -10.95 dBm | 50 min | two_tone_low two_tone_high |
| ff_cold | -40 dBm, tight | -33.99 | -92.54, -92.65 | -10.73 dBm | 100 min | two_tone_tight |
| ff_cold | -40 dBm, first tone alone | -33.97 | -164.95, -165.10 at 190 and 210 MHz | | 57 min | two_tone_single |
| tt | -40 dBm | -36.14 | -96.32, -96.51 | -9.91 dBm | 50 min | two_tone_low |
| tt | -35 dBm | -31.20 | -81.31, -81.47 | -9.94 dBm | 41 min | two_tone_high |
| tt | -40 dBm, first tone alone | -36.13 | -134.97, -134.97 at 190 and 210 MHz | | 44 min | two_tone_single |

The fundamental is the tone at 200 MHz, and each wall time includes the operating-point search.

| check | ff_cold | tt | condition |
|---|---|---|---|
| settled: products over the first tone's residue | 72.3 dB | 38.5 dB | at least 20 dB |
| converged: shift of the products with the tight tolerances | 0.006 dB | not run | less than 0.3 dB |
| third order: slope of the products from -40 to -35 dBm | 3.07 | 3.01 | 3 ± 0.3 |

Every check that was run holds, so the IIP3 at ff_cold is -10.73 dBm at -40 dBm per tone and -10.95 dBm at -35 dBm, and at tt -9.91 and -9.94 dBm. These agree with the model's -10.77 dBm at ff_cold and -9.74 dBm at tt in the datasheet's results table within 0.2 dB, and are short of the -9 dBm that the corners are closed to by 1.73 dB at ff_cold. ss_cold and ss_hot were not run, nor the tight run at tt. A run at ff_cold with reltol 1e-6, vntol 10 nV, abstol 0.01 pA and a 0.5 ps step (two_tone_tight with its option line changed, on a copy of the configuration) was ended after 81 minutes, before it finished, to free the cores for the runs on the circuit of the linearity change, and gave no figure.

At ff_cold `tools/two_tone.py` printed for the three folders of its runs (the tt figures above come from each run's own output, since the tool needs all four runs of a corner):

    ff_cold.iip3_low_dbm = -10.7295
    ff_cold.iip3_high_dbm = -10.9481
    ff_cold.settled_margin_db = 72.3018
    ff_cold.settled_pass = 1
    ff_cold.tolerance_shift_db = 0.0065
    ff_cold.converged_pass = 1
    ff_cold.im3_slope = 3.07364
    ff_cold.slope_pass = 1
    checks_missed = 0

## Circuit of the linearity change

After the linearity change of the design notes (Linearity) every corner was run with the window from 300 ns. ff_cold's runs at both levels and with the first tone alone, and tt's at -40 dBm, were made on commit 741f0d7 with `signoff sim two_tone/ondrx24_two_tone.toml two_tone_low --corner tt,ss_cold,ss_hot,ff_cold -j 4 --out build/two_tone_final/low` and `signoff sim two_tone/ondrx24_two_tone.toml two_tone_high two_tone_single --corner tt,ss_cold,ss_hot,ff_cold -j 8 --out build/two_tone_final/high_single`, beside a sign-off run, whose other runs were ended before they finished. All other runs of the table were made on commit 3d6b8e0, whose circuit and decks are those of 741f0d7, with eight runs side by side on the 8 cores and nothing else on the machine:

    signoff sim two_tone/ondrx24_two_tone.toml two_tone_tight --corner ff_cold,ss_hot,ss_cold,tt -j 4 --out build/tt2/tight
    signoff sim two_tone/ondrx24_two_tone.toml two_tone_low two_tone_high two_tone_single --corner ss_cold,ss_hot -j 3 --out build/tt2/ss
    signoff sim two_tone/ondrx24_two_tone.toml two_tone_high two_tone_single --corner tt -j 1 --out build/tt2/tt

A run at one tone level took 50 to 52 minutes of wall time and a tight run 101 to 104 minutes. The search set code 5 at ff_cold, 7 at tt and 10 at ss_cold and ss_hot.

| corner | level per tone | fundamental (dBV) | IM3 at 190 and 220 MHz (dBV) | IIP3 | model's iip3_dbm |
|---|---|---|---|---|---|
| tt | -40 dBm | -36.21 | -102.81, -103.00 | -6.70 dBm | -6.80 dBm |
| tt | -35 dBm | -31.24 | -86.96, -87.11 | -7.14 dBm | |
| tt | -40 dBm, tight | -36.20 | -102.57, -102.90 | -6.82 dBm | |
| tt | -40 dBm, first tone alone | -36.20 | -136.25, -136.15 at 190 and 210 MHz | | |
| ss_cold | -40 dBm | -36.66 | -105.27, -105.28 | -5.72 dBm | -5.97 dBm |
| ss_cold | -35 dBm | -31.68 | -88.79, -88.85 | -6.45 dBm | |
| ss_cold | -40 dBm, tight | -36.64 | -104.64, -104.96 | -6.00 dBm | |
| ss_cold | -40 dBm, first tone alone | -36.65 | -137.46, -137.90 at 190 and 210 MHz | | |
| ss_hot | -40 dBm | -38.22 | -106.26, -107.11 | -5.98 dBm | -5.55 dBm |
| ss_hot | -35 dBm | -33.24 | -91.23, -91.53 | -6.01 dBm | |
| ss_hot | -40 dBm, tight | -38.23 | -105.77, -107.23 | -6.23 dBm | |
| ss_hot | -40 dBm, first tone alone | -38.21 | -123.73, -123.91 at 190 and 210 MHz | | |
| ff_cold | -40 dBm | -34.31 | -99.78, -99.83 | -7.27 dBm | -7.53 dBm |
| ff_cold | -35 dBm | -29.34 | -83.77, -83.86 | -7.79 dBm | |
| ff_cold | -40 dBm, tight | -34.30 | -99.81, -99.86 | -7.25 dBm | |
| ff_cold | -40 dBm, first tone alone | -34.30 | -164.86, -164.86 at 190 and 210 MHz | | |

The model's figures are those of the sign-off run on commit 4ec93b2, whose circuit is that of 741f0d7. `PYTHONPATH=. python3 tools/two_tone.py SPEC... --corners CORNER` over the folders of each corner's four runs gives the checks below.

| check | tt | ss_cold | ss_hot | ff_cold | condition |
|---|---|---|---|---|---|
| settled: products over the first tone's residue | 33.1 dB | 32.2 dB | 16.6 dB, missed | 65.0 dB | at least 20 dB |
| converged: shift of the products with the tight tolerances | 0.24 dB | 0.63 dB, missed | 0.49 dB, missed | 0.03 dB | less than 0.3 dB |
| third order: slope of the products from -40 to -35 dBm | 3.18 | 3.30 | 3.12 | 3.20 | 3 ± 0.3 |

At tt and ff_cold every check holds, so the IIP3 there is -6.70 and -7.27 dBm at -40 dBm per tone, above -9 dBm, and the model lies within 0.27 dB of it. The slope at ss_cold is 3.296 and holds by 0.004. At ss_cold the tight tolerances moved the lower product by 0.63 dB, and at ss_hot the window was not settled and the tolerances moved the lower product by 0.49 dB. Every figure at ss_cold and ss_hot, the tight runs included, lies between -6.45 and -5.72 dBm, above -9 dBm by more than 2.5 dB, but none of them is trusted by the three checks. The model lies 0.25 dB below the -40 dBm figure at ss_cold and 0.43 dB above it at ss_hot, and 0.68 dB above the tight figure at ss_hot.

At ss_hot the residue is the gain still settling (design notes, Two-tone window at ss_hot), so the decks now store the window from 500 ns.

### Window from 500 ns

The runs below were made on commit 7403a20, whose decks store the window from 500 ns, with eight runs side by side on the 8 cores:

    signoff sim two_tone/ondrx24_two_tone.toml two_tone_tight --corner ss_hot,ss_cold -j 2 --out build/tt3/tight
    signoff sim two_tone/ondrx24_two_tone.toml two_tone_single two_tone_low two_tone_high --corner ss_hot,ss_cold -j 6 --out build/tt3/ss

A run at one tone level took 62 to 63 minutes of wall time and a tight run 128 minutes, 45 minutes of it beside the crossings and a clean-clone CI run. The search set code 10 at both corners.

| corner | level per tone | fundamental (dBV) | IM3 at 190 and 220 MHz (dBV) | IIP3 | model's iip3_dbm |
|---|---|---|---|---|---|
| ss_cold | -40 dBm | -36.66 | -105.22, -105.23 | -5.74 dBm | -5.97 dBm |
| ss_cold | -35 dBm | -31.68 | -88.77, -88.85 | -6.46 dBm | |
| ss_cold | -40 dBm, tight | -36.64 | -104.66, -104.77 | -5.99 dBm | |
| ss_cold | -40 dBm, first tone alone | -36.65 | -158.47, -159.84 at 190 and 210 MHz | | |
| ss_hot | -40 dBm | -38.22 | -106.48, -106.74 | -5.87 dBm | -5.55 dBm |
| ss_hot | -35 dBm | -33.25 | -91.25, -91.39 | -6.00 dBm | |
| ss_hot | -40 dBm, tight | -38.24 | -106.40, -106.80 | -5.92 dBm | |
| ss_hot | -40 dBm, first tone alone | -38.22 | -137.91, -138.13 at 190 and 210 MHz | | |

`PYTHONPATH=. python3 tools/two_tone.py build/tt3/ss/spec build/tt3/tight/spec --corners ss_cold ss_hot` printed the checks below.

| check | ss_cold | ss_hot | condition |
|---|---|---|---|
| settled: products over the first tone's residue | 53.2 dB | 31.2 dB | at least 20 dB |
| converged: shift of the products with the tight tolerances | 0.56 dB, missed | 0.08 dB | less than 0.3 dB |
| third order: slope of the products from -40 to -35 dBm | 3.29 | 3.07 | 3 ± 0.3 |

The later window settles both corners, and the first tone's residue at ss_hot falls by 14.2 dB, where 200 ns more at a time constant of 120 ns predict 14.5 dB. At ss_hot every check now holds, so the IIP3 there is -5.87 dBm at -40 dBm per tone, and the model lies 0.32 dB above it. At ss_cold the tight tolerances still move the lower product by 0.56 dB, with the window settled by 53 dB, so the figure there is not yet converged. Both of its runs at -40 dBm give -5.74 and -5.99 dBm, above -9 dBm by 3 dB, and the model lies 0.23 dB below the first and 0.02 dB above the second. The runs below take the tolerances and the step further at ss_cold.

### Third step at ss_cold

The runs below were made at ss_cold on commit f495e7f, whose circuit and decks are those of 7403a20. Each is a deck of its own with the tolerances and the step of the table, around the common body, on a copy of the configuration, and the window from 300 ns is two_tone_window.inc with `let settle = 300e-9`. The run at 300 ns with reltol 1e-6 and a 0.25 ps step is the deck of two_tone_tighter with that window. They ran with five to six runs side by side on the 8 cores:

    signoff sim COPY two_tone_tighter step_quarter tolerance_only high_tight --corner ss_cold -j 4 --out build/exp/run
    signoff sim COPY tighter_quarter --corner ss_cold -j 1 --out build/exp/run5
    signoff sim COPY step_only --corner ss_cold -j 1 --out build/exp/run7
    signoff sim COPY uniform_1 uniform_0_5 --corner ss_cold -j 2 --out build/exp/run8

two_tone_tighter was then the deck with a 0.5 ps step. The first rows of each window repeat the runs above. A step cut short is one more than 1% under the record's median step.

| window from | reltol, vntol, abstol | step | steps cut short | IM3 at 190 and 220 MHz (dBV) | IIP3 | wall time |
|---|---|---|---|---|---|---|
| 300 ns | 1e-4, 1 µV, 1 pA | 1 ps | 1.8% | -105.27, -105.28 | -5.72 dBm | |
| 300 ns | 1e-5, 0.1 µV, 0.1 pA | 0.5 ps | 3.2% | -104.64, -104.96 | -6.00 dBm | |
| 300 ns | 1e-5, 0.1 µV, 0.1 pA | 0.25 ps | none | -103.89, -104.55 | -6.39 dBm | 140 min |
| 300 ns | 1e-6, 10 nV, 0.01 pA | 0.25 ps | 4.9% | -104.16, -104.84 | -6.25 dBm | 145 min |
| 500 ns | 1e-4, 1 µV, 1 pA | 1 ps | 1.8% | -105.22, -105.23 | -5.74 dBm | |
| 500 ns | 1e-5, 0.1 µV, 0.1 pA | 0.5 ps | 3.2% | -104.66, -104.77 | -5.99 dBm | |
| 500 ns | 1e-5, 0.1 µV, 0.1 pA | 1 ps | 45.8% | -102.28, -101.60 | -7.56 dBm | 79 min |
| 500 ns | 1e-6, 10 nV, 0.01 pA | 0.5 ps | 49.2% | -106.49, -105.33 | -5.69 dBm | 153 min |
| 500 ns, -35 dBm per tone | 1e-5, 0.1 µV, 0.1 pA | 0.5 ps | 5.4% | -88.74, -88.83 | -6.47 dBm | 111 min |

The uniform_1 and uniform_0_5 decks add `trtol=1e6` to the tight tolerances, so that the truncation error never cuts a step short, and step_only keeps the low run's tolerances at a 0.5 ps step. They finished after the runs above.

| window from | reltol, vntol, abstol | step | steps cut short | IM3 at 190 and 220 MHz (dBV) | IIP3 | wall time |
|---|---|---|---|---|---|---|
| 300 ns | 1e-5, 0.1 µV, 0.1 pA, trtol 1e6 | 1 ps | none | -104.33, -104.43 | -6.16 dBm | 54 min |
| 300 ns | 1e-5, 0.1 µV, 0.1 pA, trtol 1e6 | 0.5 ps | none | -104.13, -104.46 | -6.26 dBm | 92 min |
| 500 ns | 1e-4, 1 µV, 1 pA | 0.5 ps | none | -104.16, -104.25 | -6.24 dBm | 120 min |

With every step at its largest, halving the step from 1 to 0.5 ps moves the products by at most 0.20 dB, and from 0.5 ps to the 0.25 ps run above, which cut no step short either, by at most 0.24 dB. So the products converge with the step on a uniform grid, near -104.2 dBV and an IIP3 near -6.3 dBm. The steps that the truncation control cuts short are what moved them in the runs of the ladder. The decks of `make two-tone` keep that control, and no corner has yet been run with uniform steps at every level, so the check stays open.

The fundamental lies at -36.65 ± 0.01 dBV in every run at -40 dBm per tone, so only the products move. With the window from 300 ns the tighter step moves the lower product by 0.48 dB from the tight run, against less than 0.3 dB, so the figure at ss_cold is still not converged. Halving the step at the tight tolerances moves it by 0.75 dB, and the tolerances a step tighter at 0.25 ps move it by 0.27 dB, so the step is what the products still follow. Where the tolerances are tighter than the step allows, ngspice's control of the truncation error cuts nearly half of the steps short, and the worse product moves by 3.6 dB up at the 1 ps step and by 1.8 dB down at the 0.5 ps step, against the run at the same step with tolerances ten times looser, so those two runs do not belong to the ladder. At -35 dBm per tone the tight tolerances move the products by 0.03 dB, and with them the slope from -40 dBm is 3.18 and 3.19 on the two sides. Every run of the ladder gives an IIP3 between -6.39 and -5.72 dBm, above -9 dBm by 2.6 dB at least, and the model's -5.97 dBm lies within 0.42 dB of each.

### Uniform step at ss_cold

The decks of commit f028e13 take every run on a uniform step with trtol 1e6 and the tight tolerances, and judge convergence by the step halved (Runs). ss_cold was run again with them, on the circuit of commit dd1f963, each run on one thread with one to eight other runs beside it on the 8 cores:

    signoff sim two_tone/ondrx24_two_tone.toml two_tone_half_step two_tone_low two_tone_high two_tone_single --corner ss_cold -j 4 --out build/uniform
    signoff sim two_tone/ondrx24_two_tone.toml two_tone_quarter_step --corner ss_cold -j 1 --out build/uniform_quarter

The search set code 10. No step was cut short.

| run | level per tone | step | fundamental (dBV) | IM3 at 190 and 220 MHz (dBV) | IIP3 | wall time |
|---|---|---|---|---|---|---|
| two_tone_low | -40 dBm | 1 ps | -36.66 | -104.29, -104.37 | -6.18 dBm | 28 min |
| two_tone_high | -35 dBm | 1 ps | -31.68 | -88.86, -88.94 | -6.41 dBm | 29 min |
| two_tone_single | -40 dBm, first tone alone | 1 ps | -36.65 | -167.13, -166.44 at 190 and 210 MHz | | 29 min |
| two_tone_half_step | -40 dBm | 0.5 ps | -36.64 | -104.16, -104.28 | -6.24 dBm | 57 min |
| two_tone_quarter_step | -40 dBm | 0.25 ps | -36.66 | -104.01, -104.21 | -6.32 dBm | 115 min |

`PYTHONPATH=. python3 tools/two_tone.py build/uniform/spec --corners ss_cold` printed a settled margin of 62.1 dB, a shift of 0.137 dB with the half step and a slope of 3.09, so all three checks hold at ss_cold, and the IIP3 there is -6.18 dBm at -40 dBm per tone. The model's -5.97 dBm (sign-off run on commit 9c85f7c) lies 0.21 dB above it.

The quarter-step run was made to see how the products follow the step, since `make two-tone` runs it only where the half step misses. With all three runs `tools/two_tone.py` prints a shift of 0.145 dB from the half step to the quarter step, so the check holds on the last halving too, and the IIP3 over the three steps lies between -6.32 and -6.18 dBm.

The lower product moved by 0.13 dB from 1 to 0.5 ps and by 0.15 dB from 0.5 to 0.25 ps, and the upper by 0.09 and 0.07 dB, while the fundamental stayed within 0.02 dB. An error of the step under the trapezoidal rule would shrink by four at each halving, so what is left is not the step's truncation error. The runs cannot tell whether it comes from Newton's tolerances, whose error gathers over a number of steps that doubles at each halving, from the quad's switching, whose derivatives are not smooth, or from the interpolation onto the fit's grid, and they give no limit that the products tend to. Three things were not run: an eighth of the step (0.125 ps, about four hours), the uniform step with the tolerances ten times tighter again, which would show the tolerances' part, and Gear integration. What is left moves the products by 0.07 to 0.15 dB at each halving and the IIP3 by less than 0.1 dB, against 2.8 dB of margin to -9 dBm.

### Figures at each corner

| corner | window from | IIP3 at -40 dBm per tone | model's iip3_dbm | model less transistors | checks |
|---|---|---|---|---|---|
| tt | 300 ns | -6.70 dBm | -6.80 dBm | -0.10 dB | all three hold |
| ss_cold | 500 ns, uniform step | -6.18 dBm | -5.97 dBm | +0.21 dB | all three hold |
| ss_hot | 500 ns | -5.87 dBm | -5.55 dBm | +0.32 dB | all three hold |
| ff_cold | 300 ns | -7.27 dBm | -7.53 dBm | -0.26 dB | all three hold |

The lowest IIP3 on the transistors is -7.27 dBm at ff_cold, above -9 dBm by 1.73 dB, and the model is within 0.5 dB of the transistors at every corner. tt and ff_cold were settled by 33 and 65 dB with the earlier window and were not run again with the later one. The figures at tt, ss_hot and ff_cold come from the decks that made them, with the truncation control on and the tight run's tolerances as its check, and were not run again on the uniform step. The model's figures at tt, ss_hot and ff_cold are those of the sign-off run on commit 4ec93b2.

## Short window

The same chain with the window from 20 to 120 ns shows what the checks catch. With the four decks changed to `let settle = 20e-9` on a copy of the configuration, `make two-tone TWO_TONE_CONFIG=COPY TWO_TONE_CORNERS=tt TWO_TONE_JOBS=4` ran in 29 minutes and missed all three checks at tt.

| figure | 20 ns window |
|---|---|
| IIP3 at -40 and -35 dBm | -12.33 and -10.83 dBm |
| IM3 at -40 dBm, 190 and 220 MHz | -91.74 and -91.54 dBV |
| IM3 at -35 dBm, 190 and 220 MHz | -79.60 and -79.59 dBV |
| first tone alone at 190 and 210 MHz | -100.95 and -100.58 dBV |
| settled margin | 8.8 dB |
| IM3 with the tight tolerances | -89.34 and -89.07 dBV (IIP3 -13.56 dBm) |
| tolerance shift | 2.47 dB |
| slope | 2.39 |

A further run of two_tone_tight with reltol 1e-6, vntol 10 nV, abstol 0.01 pA and a 0.5 ps step in the same window gave -88.66 and -88.36 dBV (IIP3 -13.92 dBm), so in a window that starts before the bias settles the products move with the tolerances and have not stopped at tenfold. From 300 ns on, the first tone's residue falls by 34 dB at tt and the tight tolerances move the products by 0.006 dB at ff_cold.
