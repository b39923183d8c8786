# Crossings and mismatch record

The five sign-off corners pair slow devices with high resistors and capacitors at 1.71 V, and fast devices with low ones at 1.89 V. The specification's ranges also allow the crossings below, so each block's shortest testbench was run there once, outside CI. The crossing corners are defined in `benches/crossings/crossings.toml`, which includes the sign-off configuration and adds them.

| Corner | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high (a sign-off corner) |
| ff_low_hot | ff | 1.71 V | 85 C | low |
| ss_rc_low | ss | 1.71 V | -40 C | low |
| ff_rc_high | ff | 1.89 V | 85 C | high |

## Crossing runs

All figures below come from `make crossings`, which runs `signoff sim benches/crossings/crossings.toml BENCH --corner CORNER --samples 0` for each testbench and corner and keeps the logs in build/crossings/. Stage 1 and its trim DAC are the extracted layout, every other block is the schematic. They were run on the revision with the 5 kOhm feedback network, the 1.9 pF Cm1 and the band-limited comparator. Every run ended without an error, and no block stopped working or missed a row of the specification. The project's output_noise row misses at every crossing, as it does at the sign-off corners, so `make crossings` ends with a non-zero exit.

| Testbench | Figure | Limit | ss_cold | ff_low_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| openloop | gain_db | at least 90 | 101.2 | 92.4 | 99.4 | 92.2 |
| openloop | ugb_mhz (from the slope) | at least 20 | 28.7 | 25.6 | 35.5 | 21.2 |
| openloop | crossing_mhz | | 30.4 | 28.1 | 39.4 | 22.1 |
| loop | pm_deg, 2 pF and 0.3 pF | at least 55 | 70.3 to 76.9 | 57.6 to 66.0 | 61.0 to 69.7 | 65.8 to 72.2 |
| cmloop | pm_deg, three loops and two loads | at least 45 | 85.3 to 123.8 | 88.1 to 113.1 | 84.1 to 109.9 | 88.0 to 125.0 |
| cmloop | loop_gain_db, three loops | | 41.1 to 52.0 | 31.6 to 44.2 | 41.0 to 50.1 | 35.4 to 45.7 |
| cmerror | error_mv | at most 10 | 1.84 | 2.52 | 1.13 | 2.26 |
| noise | amp_nv | at most 18 | 10.80 | 14.98 | 10.67 | 15.18 |
| noise | closed_loop_nv | | 27.3 | 35.3 | 25.8 | 37.2 |
| outnoise | total_uv | at most 141 | 233.9 | 310.3 | 248.0 | 287.5 |
| decision | noise_uv | at most 55 | 22.9 | 27.2 | 27.4 | 21.7 |
| trimspan | span_mv | at least 6 | 6.92 | 7.43 | 6.90 | 7.56 |
| dac_startup | startup_us | at most 12 | 9.15 | 9.75 | 9.15 | 9.55 |
| comparator | errors | 0 | 0 | 0 | 0 | 0 |
| comparator | delay_ns | | 1.88 | 1.31 | 1.99 | 1.14 |
| trim_dac | span_mv (block alone) | | 6.83 | 7.48 | 6.83 | 7.54 |
| function | error_mv | at most 1 | 0.24 | 0.28 | 0.24 | 0.28 |
| function | offset_uv | at most 250 | 109.8 | 117.9 | 109.5 | 119.9 |
| function | power_mw | | 1.55 | 1.63 | 1.52 | 1.88 |

The gain-bandwidth is lowest at ff_rc_high (21.2 MHz), where the high capacitor corner meets a hot pair, and the differential margin at ff_low_hot (57.6 deg). Both stay within their rows.

The trim_dac block testbench first ran with a stale copy of the input pair (128/1 um) for its gm reference, which read a span of 6.15 mV at ss_cold. Its pair was brought to the drawn 160/2 um before the run above.

The smallest loop gain of a common-mode loop, 31.6 dB at ff_low_hot, belongs to the stage-1 loop, whose OTA pair runs close to triode at fast and hot corners. Its margin stays at 88 deg there.

## Mismatch at ss_cold

`make mismatch` runs `signoff sim benches/crossings/mismatch.toml cmerror function --corner ss_cold --samples 20`, with the kit's mismatch models at 20 fixed seeds, stage 1 extracted and the rest schematic. The configuration adds two rows to the sign-off configuration for this run only, with the same limits as the nominal rows. Both miss, so `make mismatch` ends with a non-zero exit.

| Figure | Limit | Least | Greatest | Mean | Sigma | Samples outside |
|---|---|---|---|---|---|---|
| cmerror.error_mv | at most 10 | 4.17 | 70.05 | 27.28 | 19.66 | 16 of 20 |
| function.error_mv | at most 1 | 0.19 | 4.76 | 1.50 | 1.19 | 12 of 20 |
| function.offset_uv | at most 250 | 3.4 | 113.1 | 54.0 | 36.9 | none |
| function.pretrim_uv | reported | -1901 | 2093 | 218 | 1124 | |

The output common mode moves with mismatch because the DDA's folding sources carry 25 uA each against about 11 uS of common-mode transconductance, so a 1 % mismatch between them is already about 20 mV at the output. Larger folding sources cut the spread to about a third in a few earlier runs, but brought back the power-up limit cycle at ss_cold (design notes, "Output common-mode offset under mismatch").

The function error over mismatch is a gain error, not an offset. The 0 V step stays within 0.25 mV in every sample, while the +-0.5 V steps read up to 0.9 % away from -Rf/(Rin + Rs) (sample 9: 0.15 mV at 0 V, 4.8 mV at -0.5 V). It comes from the ratio mismatch of the 5 kOhm res_high_po resistors (1.41 by 20.5 um), whose smaller area gives each a larger sigma than the former 10 kOhm ones (3.7 mV worst over the same seeds). The same mismatch across the 0.15 V between the source and amplifier common modes raised the pre-trim sigma from 0.71 to 1.12 mV. The trim removes that offset, but not the gain error. The nominal row of the specification holds at every corner. Both misses stand in `signoff/pending`.

These figures come from `make mismatch` on the revision with the 5 kOhm network, the 1.9 pF Cm1 and the band-limited comparator.
