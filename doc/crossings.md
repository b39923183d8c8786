# Crossings and mismatch record

The five sign-off corners pair slow devices with high resistors and capacitors at 1.71 V, and fast devices with low ones at 1.89 V. The specification's ranges also allow the crossings below, so each block's shortest testbench was run there once, outside CI. The crossing corners are defined in `benches/crossings/crossings.toml`, which includes the sign-off configuration and adds them.

| Corner | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high (a sign-off corner) |
| ff_low_hot | ff | 1.71 V | 85 C | low |
| ss_rc_low | ss | 1.71 V | -40 C | low |
| ff_rc_high | ff | 1.89 V | 85 C | high |

## Crossing runs

All figures below come from `make crossings`, which runs `signoff sim benches/crossings/crossings.toml BENCH --corner CORNER --samples 0` for each testbench and corner and keeps the logs in build/crossings/ (for this record the same commands ran eight at a time). Stage 1 and its trim DAC are the extracted layout, every other block is the schematic. They were run on the revision with the reworked DDA, the arrayed feedback network with Cf at 1.6 pF, and the acquisition and slow power-up testbenches. The cmerror, acquire, outnoise and decision rows were run again at the three crossing corners once the sources of cmerror and acquire swung 1.01 times the output and the decision noise counted the comparator's share twice, and their ss_cold column is the sign-off run's. Every run ended without an error, and no block stopped working or missed a row of the specification. The project's output_noise row misses at every crossing, as it does at the sign-off corners, so `make crossings` ends with a non-zero exit.

| Testbench | Figure | Limit | ss_cold | ff_low_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| openloop | gain_db | at least 90 | 101.2 | 92.3 | 99.4 | 92.1 |
| openloop | ugb_mhz (from the slope) | at least 20 | 28.0 | 25.6 | 35.5 | 20.7 |
| openloop | crossing_mhz | | 28.5 | 25.9 | 36.1 | 20.8 |
| loop | pm_deg, 2 pF and 0.3 pF | at least 55 | 70.6 to 77.1 | 57.3 to 65.1 | 60.7 to 69.1 | 66.1 to 72.3 |
| cmloop | pm_deg, three loops and two loads | at least 45 | 85.3 to 112.0 | 88.2 to 115.7 | 84.1 to 115.6 | 88.0 to 112.4 |
| cmloop | loop_gain_db, three loops | | 41.2 to 74.0 | 31.6 to 67.6 | 41.2 to 70.2 | 35.5 to 71.6 |
| cmerror | error_mv | at most 10 | 1.28 | 4.16 | 1.11 | 1.00 |
| acquire | t_ns | at most 250 | 76.9 | 187.6 | 60.9 | 59.4 |
| acquire | cm_min_v | | 0.48 | 0.45 | 0.48 | 0.42 |
| powerup | cm_error_mv | at most 10 | 0.72 | 0.44 | 0.47 | 0.88 |
| powerup | swing_mv | at most 0.5 | 0 | 0 | 0 | 0 |
| noise | amp_nv | at most 18 | 10.80 | 14.97 | 10.67 | 15.18 |
| noise | closed_loop_nv | | 27.3 | 35.2 | 25.8 | 37.2 |
| outnoise | total_uv | at most 141 | 201.7 | 279.5 | 221.9 | 251.4 |
| outnoise | stage1_uv, the largest share | | 109.5 | 167.5 | 130.2 | 139.4 |
| decision | noise_uv, comparator's share counted twice | at most 55 | 29.1 | 32.1 | 35.1 | 25.1 |
| trimspan | span_mv | at least 6 | 6.92 | 7.43 | 6.90 | 7.56 |
| dac_startup | startup_us | at most 12 | 9.15 | 9.75 | 9.15 | 9.55 |
| comparator | errors | 0 | 0 | 0 | 0 | 0 |
| comparator | delay_ns | | 1.88 | 1.31 | 1.99 | 1.14 |
| trim_dac | span_mv (block alone) | | 6.83 | 7.48 | 6.83 | 7.54 |
| function | error_mv | at most 1 | 0.23 | 0.28 | 0.24 | 0.28 |
| function | offset_uv | at most 250 | 109.8 | 117.9 | 109.5 | 119.9 |
| function | power_mw | | 1.58 | 1.65 | 1.55 | 1.89 |

The gain-bandwidth is lowest at ff_rc_high (20.7 MHz), where the high capacitor corner meets a hot pair, and the differential margin at ff_low_hot (57.3 deg). Both stay within their rows. The acquisition is slowest at ff_low_hot (187.6 ns against 250 ns, fast devices at the low supply), where the nominal common-mode error is also largest (4.2 mV). That corner has not been looked into further, and it keeps 62 ns of margin.

The trim_dac block testbench first ran with a stale copy of the input pair (128/1 um) for its gm reference, which read a span of 6.15 mV at ss_cold. Its pair was brought to the drawn 160/2 um before the first crossing record.

The smallest loop gain of a common-mode loop, 31.6 dB at ff_low_hot, belongs to the stage-1 loop, whose OTA pair runs close to triode at fast and hot corners. Its margin stays at 88 deg there.

## Mismatch

The figures over mismatch are rows of the sign-off run, over 20 fixed-seed samples at each of the five sign-off corners: the offset after trim, the settled output error (function_mismatch) and the output common mode at rest and at both ends of the swing (output_common_mode_mismatch). The README's results table gives them. The earlier record at ss_cold alone, where the output common mode reached 70 mV and the settled output error 4.76 mV, belongs to the previous DDA and the single 5 kOhm resistors.
