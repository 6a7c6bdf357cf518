# Trim over mismatch

The trimmed LNA current is judged at 3σ from 100 fixed-seed mismatch samples in three cases: typical (tt, reference nominal), the top of the DAC's range (ss_hot with the reference at 1.15) and its bottom (ff_cold with the reference at 0.85). The target is a mean + 3σ of the signed error within 8%, where the error is Q1's collector current in mission mode against 2 × I_REF. CI runs only 20 samples at each corner (row trim_error_mismatch), which is the floor and not the proof.

    make trim-mismatch

runs the three cases one after the other with `signoff sim signoff/ondrx24.toml trim --corner CORNER --at iref_skew=SKEW --samples 100` and prints the statistics of each from `tools/trim_statistics.py`. The samples draw the kit's mismatch of every device, with the core simulated from its extraction as in the sign-off run. The mean + 3σ column is |mean| + 3σ.

## Results

With every block drawn, the three cases ran on commit c52fc57 with `make trim-mismatch`, which simulates the core, the generator, the quad bias and the comparator from their extractions as the sign-off run does. Every sample completed, and the target is met in all three cases.

| case | mean | sigma | worst | mean + 3σ |
|---|---|---|---|---|
| tt, reference 1.0 | +0.41% | 2.12% | +5.35% | 6.78% |
| ss_hot, reference 1.15 | +2.19% | 1.59% | +6.07% | 6.97% |
| ff_cold, reference 0.85 | -0.27% | 2.10% | -5.20% | 6.57% |

Against the same cases with the three blocks as schematics, below, the mean + 3σ grew by 0.60% at tt, 0.31% at ss_hot and 0.45% at ff_cold. At tt the mean moved by +0.40% and the sigma by +0.06%. The drawn blocks change the draw of every sample, so single samples do not compare between the two runs.

The runs below were made with the generator, the quad bias and the comparator as schematics. After the linearity change of the design notes (Linearity), which moved Q1 and the mirror to 1.5 times their current density and the reference to 0.435 mA, the three cases were run again with `signoff sim signoff/ondrx24.toml trim --corner CORNER --at iref_skew=SKEW --samples 100 -j N`, the two ends of the range on commit 341e1f7 with 8 jobs and tt on commit 3d6b8e0 with 4 jobs, and every sample completed without the node shunt. The circuit is the same on both commits. The target is met in all three cases.

| case | mean | sigma | worst | mean + 3σ |
|---|---|---|---|---|
| tt, reference 1.0 | +0.01% | 2.06% | +4.66% | 6.18% |
| ss_hot, reference 1.15 | +1.91% | 1.58% | +6.81% | 6.66% |
| ff_cold, reference 0.85 | -0.40% | 1.91% | -4.29% | 6.12% |

At tt the codes of the samples run from 5 to 9 about the nominal code 7. CI's 20 samples at each corner give at most 3.79% (ss_cold, sample 8) on commit 741f0d7. Every run below was made before the change.

The kept circuit (attempt 7 of the design notes, the current-steering DAC on the extracted core with a share of sixteen R_E units and Q_rep's emitter held at vdd in mission mode) gave the figures below on the circuit of commit 5e37324, and meets the target in all three cases. Each case ran as `signoff sim signoff/ondrx24.toml trim --corner CORNER --at iref_skew=SKEW --samples 100 -j 3`, the cases and samples of `make trim-mismatch`, and every sample completed.

| case | mean | sigma | worst | mean + 3σ |
|---|---|---|---|---|
| tt, reference 1.0 | -0.76% | 1.79% | -5.08% | 6.13% |
| ss_hot, reference 1.15 | +1.20% | 1.45% | +4.98% | 5.56% |
| ff_cold, reference 0.85 | -0.69% | 1.90% | -5.91% | 6.38% |

The earlier circuits, run the same way, gave:

| attempt | tt | ss_hot at 1.15 | ff_cold at 0.85 |
|---|---|---|---|
| 1, Q_rep of 4 units, R_E unit w = 2 µm, schematic | +1.39%, 2.20%, 8.01% | | |
| 2, R_E unit w = 4 µm, schematic | +0.42%, 1.94%, 6.25% | +1.61%, 1.79%, 6.97% | -1.06%, 2.33%, 8.03% |
| 3, Q_rep of 8 units, share of eighteen, schematic | +0.42%, 1.76%, 5.71% | +1.55%, 1.63%, 6.44% | -1.27%, 2.05%, 7.41% |
| 4, current-steering DAC, share of eighteen, extracted, commit 200a817 | -1.07%, 1.82%, -5.69%, 6.52% | +0.58%, 1.57%, -3.89%, 5.28% | -1.61%, 2.20%, -6.46%, 8.21% |
| 6, share of sixteen, Gear integration in the trim bench, extracted | -0.58%, 1.80%, 5.98% | not completed | not run |
| 7, share of sixteen, Q_rep's emitter held at vdd, extracted, commit 5e37324 | -0.76%, 1.79%, -5.08%, 6.13% | +1.20%, 1.45%, +4.98%, 5.56% | -0.69%, 1.90%, -5.91%, 6.38% |

Each cell gives mean, sigma and mean + 3σ, with the worst sample before the last figure where it was recorded. The bottom of the range has the widest code step (about 6% of the current), so ff_cold at 0.85 is the case with the least margin. Attempt 3 met the target on the schematic. On the extracted core with the steered DAC the mean moved down by 0.3 to 1.5% (attempt 4), and ff_cold at 0.85 missed with 8.21%. A share of fifteen units, which lowers Q_rep's current for a given base voltage, was to centre it again, but that attempt was not completed (design notes, attempt 5). A share of sixteen moved the tt mean up by 0.49%, but a sample of ss_hot at 1.15 lost its transient (attempt 6). Each lost sample failed where Q_rep's emitter floated in mission mode. With a PMOS that holds that emitter at vdd in mission mode, the share of sixteen ran all 300 samples on the trapezoidal rule (attempt 7). Against attempt 4 it moved the mean up by 0.3% at tt, 0.6% at ss_hot and 0.9% at ff_cold, and the sigma fell by 0.03 to 0.30%. The added device changes the draw of every mismatch sample in the extracted netlist, so single samples do not compare between the attempts, only the statistics.

## Contributors by kind

    make trim-contributors

reruns the nominal trim deck of the tt case with the mismatch of one kind of device at a time (`tools/trim_contributors.py`, 24 samples each). Each figure holds the quantisation of the 4-bit code that the kind's own spread brings, so the kinds do not add in quadrature to the whole.

The run was made on the circuit of attempt 1, on the schematic, whose whole sigma at tt was 2.20%.

| kind with mismatch | mean | sigma |
|---|---|---|
| npn13G2 (area) | +1.29% | 2.11% |
| rppd (sheet, width, length) | +1.62% | 1.93% |
| MOS | +1.94% | 1.44% |

The HBTs and the rppd led, which set the changes of attempts 2 and 3. With a code step of about 4.5% at tt, quantisation alone contributes about 1.3%, so the MOS part (the comparator and the DAC) adds little beyond it. The run was not repeated on the kept circuit.
