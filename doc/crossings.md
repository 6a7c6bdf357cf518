# Crossings

The locked corners pair slow devices with a low supply and worst-case passives, and fast devices with a high supply, best-case passives and cold. The crossings below are the other ends that the specification's ranges allow, and each block's shortest bench was run once at each of them on the schematic, outside CI.

| crossing | MOS | HBT | rppd and cmim | supply | temperature |
|---|---|---|---|---|---|
| ss_cold (a locked corner, for reference) | ss | wcs | wcs | 1.08 V | -40 C |
| ff_hot_low | ff | bcs | bcs | 1.08 V | 85 C |
| ss_bcs_passives | ss | wcs | bcs | 1.08 V | 85 C |
| ff_wcs_passives | ff | bcs | wcs | 1.32 V | -40 C |

The crossings are corners of crossings/ondrx24_crossings.toml, which includes the project's configuration and so holds every row to the same limit. Only the target below reads it, and CI's run is unchanged.

    make crossings

runs s11, rfgain, cg, noise, headroom, trim (without mismatch samples), bias_loop, startup, follower_loop, follower_startup and comparator at the four corners. The comparator was run again alone after its bench was corrected for the replica's halved R_C, and s11, rfgain, cg and noise again after the ICR moved to 25.8 GHz and R_D to 12 kΩ (`signoff sim crossings/ondrx24_crossings.toml BENCH --corner ss_cold,ff_hot_low,ss_bcs_passives,ff_wcs_passives`). The table gives the latest run of each bench.

## Results

Every row was met at every crossing. All figures are from the schematic.

| row | ss_cold | ff_hot_low | ss_bcs_passives | ff_wcs_passives | limit |
|---|---|---|---|---|---|
| conv_gain (dB) | 13.90 | 14.00 | 11.99 | 15.68 | at least 8 |
| rf_flatness (dB) | 2.38 | 2.05 | 1.98 | 2.36 | at most 3 |
| s11 (dB) | -17.9 | -18.2 | -17.6 | -15.6 | at most -8 |
| nf_dsb (dB) | 5.56 | 7.05 | 8.20 | 4.57 | at most 9 |
| trim_error (%) | 0.25 | 1.48 | 0.50 | 1.29 | at most 8 |
| trim_error_skewed, worst of 0.85 and 1.15 (%) | 1.46 | 1.76 | 0.74 | 1.06 | at most 8 |
| trim_range, codes at 0.85, 1.0 and 1.15 | 5, 9, 13 | 2, 5, 8 | 2, 5, 8 | 5, 9, 12 | 1 to 14 |
| lna_vcb (V) | 0.104 | 0.266 | 0.242 | 0.355 | at least 0 |
| lna_vce (V) | 1.106 | 1.180 | 1.137 | 1.377 | at most 1.6 |
| bias_stability (deg) | 97.3 | 91.1 | 95.1 | 87.4 | at least 45 |
| bias_startup (µs) | 0.36 | 0.27 | 0.41 | 0.23 | at most 5 |
| follower_stability (deg) | 83.5 | 71.4 | 69.4 | 80.1 | at least 45 |
| follower_startup (µs) | 1.47 | 0.94 | 1.04 | 1.36 | at most 5 |
| comparator_wake | 1 | 1 | 1 | 1 | at least 1 |

The untrimmed error at code 8 reads 3.9%, 15.4%, 14.0% and 2.9%. The lowest noise margin among the crossings is at ss_bcs_passives (8.20 dB), which is slow and hot. The follower's phase margin is lowest there too (69.4°).
