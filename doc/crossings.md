# Crossings

The locked corners pair slow devices with a low supply and worst-case passives, and fast devices with a high supply, best-case passives and cold. The crossings below are the other ends that the specification's ranges allow, and each block's shortest bench was run once at each of them, outside CI.

| crossing | MOS | HBT | rppd and cmim | supply | temperature |
|---|---|---|---|---|---|
| ss_cold (a locked corner, for reference) | ss | wcs | wcs | 1.08 V | -40 C |
| ff_hot_low | ff | bcs | bcs | 1.08 V | 85 C |
| ss_bcs_passives | ss | wcs | bcs | 1.08 V | 85 C |
| ff_wcs_passives | ff | bcs | wcs | 1.32 V | -40 C |

The crossings are corners of crossings/ondrx24_crossings.toml, which includes the project's configuration and so holds every row to the same limit. Only the target below reads it, and CI's run is unchanged.

    make crossings

runs s11, rfgain, cg, noise, headroom, trim (without mismatch samples), bias_loop, startup, follower_loop, follower_startup and comparator at the four corners. The table gives the run on the circuit of the linearity change of the design notes (Linearity), commit 1ff7356, made as that command with `-j 6` beside two transistor two-tones. It simulates the extracted core and the current-steering DAC of the sign-off run, without a node shunt. The follower's two benches simulate the schematics of the mirror and the LNA, the others the extracted core. The run took 8 minutes of wall time.

## Results

Every row was met at every crossing.

| row | ss_cold | ff_hot_low | ss_bcs_passives | ff_wcs_passives | limit |
|---|---|---|---|---|---|
| conv_gain (dB) | 13.86 | 14.52 | 12.38 | 15.66 | at least 8 |
| rf_flatness (dB) | 2.30 | 2.16 | 2.08 | 2.20 | at most 3 |
| s11 (dB) | -19.3 | -16.9 | -15.8 | -17.4 | at most -8 |
| nf_dsb (dB) | 5.93 | 7.02 | 8.22 | 5.01 | at most 9 |
| trim_error (%) | 3.37 | 0.57 | 0.12 | 0.32 | at most 8 |
| trim_error_skewed, worst of 0.85 and 1.15 (%) | 2.66 | 0.84 | 0.53 | 2.78 | at most 8 |
| trim_range, codes at 0.85, 1.0 and 1.15 | 6, 10, 13 | 2, 5, 8 | 2, 5, 8 | 6, 9, 13 | 1 to 14 |
| lna_vcb (V) | 0.085 | 0.242 | 0.224 | 0.344 | at least 0 |
| lna_vce (V) | 1.108 | 1.192 | 1.143 | 1.387 | at most 1.6 |
| bias_stability (deg) | 97.4 | 91.2 | 95.2 | 87.5 | at least 45 |
| bias_startup (µs) | 0.36 | 0.29 | 0.42 | 0.23 | at most 5 |
| follower_stability (deg) | 89.6 | 82.7 | 80.3 | 89.3 | at least 45 |
| follower_startup (µs) | 1.51 | 1.00 | 1.10 | 1.39 | at most 5 |
| comparator_wake | 1 | 1 | 1 | 1 | at least 1 |

The untrimmed error at code 8 reads 4.7%, 15.7%, 15.2% and 4.5%. The lowest noise margin among the crossings is at ss_bcs_passives (8.22 dB), which is slow and hot, and so is the follower's lowest phase margin (80.3°). ff_hot_low and ss_bcs_passives with the reference at 0.85 land on code 2, as ff_cold does, one code above the bottom of the range. Q1's V_CB is lowest at ss_cold, the locked corner, at 0.085 V.

## Circuit before the linearity change

The run on the circuit of commit 5e37324 (Q_rep's emitter held in mission mode, a share of sixteen R_E units, Q1 at 0.58 mA), with the generator's nodesets of the design notes (Generator's operating point at a crossing) and the 10 GΩ node shunt, also met every row at every crossing. The run before it, on the circuit of commit b1a3bd1 with a share of eighteen units, also met every row. The run before that, on commit 200a817, lost the operating point of follower_startup at ff_wcs_passives at the generator's Q_a, which the generator's nodesets now find.

| row | ss_cold | ff_hot_low | ss_bcs_passives | ff_wcs_passives | limit |
|---|---|---|---|---|---|
| conv_gain (dB) | 14.25 | 14.33 | 12.19 | 16.17 | at least 8 |
| rf_flatness (dB) | 2.35 | 2.32 | 2.06 | 2.25 | at most 3 |
| s11 (dB) | -17.2 | -15.0 | -13.5 | -14.4 | at most -8 |
| nf_dsb (dB) | 5.52 | 7.01 | 8.24 | 4.52 | at most 9 |
| trim_error (%) | 0.62 | 1.59 | 0.01 | 1.10 | at most 8 |
| trim_error_skewed, worst of 0.85 and 1.15 (%) | 2.64 | 3.02 | 0.44 | 2.33 | at most 8 |
| trim_range, codes at 0.85, 1.0 and 1.15 | 6, 9, 13 | 2, 5, 7 | 2, 5, 8 | 5, 9, 13 | 1 to 14 |
| lna_vcb (V) | 0.106 | 0.260 | 0.244 | 0.356 | at least 0 |
| lna_vce (V) | 1.104 | 1.170 | 1.129 | 1.375 | at most 1.6 |
| bias_stability (deg) | 97.3 | 91.1 | 95.2 | 87.4 | at least 45 |
| bias_startup (µs) | 0.36 | 0.28 | 0.41 | 0.23 | at most 5 |
| follower_stability (deg) | 82.4 | 74.1 | 72.0 | 82.3 | at least 45 |
| follower_startup (µs) | 1.45 | 0.94 | 1.03 | 1.36 | at most 5 |
| comparator_wake | 1 | 1 | 1 | 1 | at least 1 |

The untrimmed error at code 8 reads 4.7%, 16.8%, 14.9% and 3.1%. The lowest noise margin among the crossings is at ss_bcs_passives (8.24 dB), which is slow and hot, and so is the follower's lowest phase margin (72.0°). ff_hot_low with the reference at 0.85 lands on code 2, as ff_cold does, one code above the bottom of the range.

An earlier run on the schematic, before the current-steering DAC and the drawn core, met every row at every crossing.
