# Datasheet plots

The four plots in `doc/plots` show the driver's open-loop response, its settling step, its noise and its trim range. Each is drawn from a table that a bench writes into its own run folder, so a plot always shows the same simulation as the figure the bench prints. In every plot stage 1 and its trim DAC are the extracted layout and every other block is the schematic, with nominal devices (no mismatch). The PNG files are generated, so they must be remade with `make datasheet` rather than edited, and each carries the name of its script in its description tag.

| Plot | Bench | Corners | Table | Script |
|---|---|---|---|---|
| doc/plots/openloop.png | openloop | tt, ss_cold, ss_hot, ff_cold, ff_hot | openloop.dat | benches/datasheet/plot_openloop.py |
| doc/plots/settle.png | settle | tt | settle_2p.dat, settle_0.3p.dat | benches/datasheet/plot_settle.py |
| doc/plots/noise.png | noise_sweep | tt | noise_sweep.dat | benches/datasheet/plot_noise.py |
| doc/plots/trim.png | trim_sweep | tt | trim_sweep.dat | benches/datasheet/plot_trim.py |

The openloop and settle benches are the sign-off ones. They write their tables only after their measurements have passed, and the tables change none of their figures. The noise sweep (1 kHz to 100 MHz, ten points a decade) and the sweep over all 64 trim codes are too slow for CI, so they sit in `benches/datasheet/datasheet.toml`, which includes the sign-off configuration and adds them. Their figures at 100 kHz and at codes 0, 31, 32 and 63 agree with the noise and trimspan benches to the last printed digit.

## Making the plots

`make datasheet` runs each bench with `signoff sim benches/datasheet/datasheet.toml BENCH --corner NAME --samples 0`, two runs at a time, copies the tables into `build/datasheet`, and draws the plots. It takes about a minute and a half on this machine. It needs matplotlib and numpy (the Debian packages python3-matplotlib and python3-numpy). Note that every run of a bench empties that bench's run folder, which is why the five openloop corners run one after another.

A plot script stops with an error and writes no PNG when a table is missing, empty, short or not numeric, or when a curve lacks the point it marks. `tests/run_bench_table.py` (part of `make test`) checks the reader on small tables with known answers and on broken ones.

## What the plots show

These figures were read from the run of `make datasheet` on this revision.

| Corner | DC gain | First 0 dB crossing | Open-loop phase there |
|---|---|---|---|
| tt | 102.9 dB | 49.9 MHz | -174.0 deg |
| ss_cold | 105.3 dB | 65.1 MHz | -181.1 deg |
| ss_hot | 102.2 dB | 45.4 MHz | -171.4 deg |
| ff_cold | 103.3 dB | 58.6 MHz | -181.1 deg |
| ff_hot | 97.2 dB | 43.5 MHz | -177.3 deg |

Note that the phase at the 0 dB crossing is close to -180 deg, so the amplifier would not be stable as a unity-gain follower. It is only ever used in the gain -1 loop, whose feedback factor is about one half. That loop crosses over near 11 MHz at tt, where the open-loop phase is still about -90 deg, and the loop testbench (Tian's probe) gives it 69.1 deg of margin with 2 pF and 75.6 deg with 0.3 pF at tt. The margin in the specification is that of the loop, not one read off these curves.

The settling plot shows the differential output after the 1 V step at 200 ns, with the 0.1 % band of each load. At tt it enters the band for the last time 78.7 ns after the step with 2 pF on each output and 85.4 ns after it with 0.3 pF.

The noise plot shows the amplifier's noise referred to its input, and the closed-loop driver's output noise with its own resistors. As in the noise row, the amplifier's curve is its differential output noise with noiseless feedback resistors, divided by the noise gain of 2. At 100 kHz the two curves read 13.2 and 36.8 nV/rtHz at tt, the figures of the noise row and of the reported closed-loop row. The amplifier's flicker corner lies near 15 kHz (18.7 nV/rtHz at 10 kHz, 12.2 nV/rtHz at 1 MHz). Both curves peak near 32 MHz (27.9 and 57.2 nV/rtHz) and then fall with the 2 pF loads. The noise gain is no longer 2 above the loop's crossover, so that peak is the loop's noise gain and not noise of the input pair.

The trim plot shows the input-referred offset that each code adds, with the inputs held at 0.6 V. At tt it is +7.332 mV at code 0, +0.116 mV at code 31, -0.116 mV at code 32 and -7.332 mV at code 63. One code step is 232.8 uV (the end points over 63 steps), and every step lies between 232.7 and 233.0 uV.
