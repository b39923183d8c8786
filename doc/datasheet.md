# adc_driver datasheet

The adc_driver is a trimmed, fully differential driver for the 12-bit SAR ADC of a 1.8 V microcontroller, designed on SKY130 (sky130A). It takes a differential signal at a source common mode of 0.6 V and drives the SAR's 2 pF sampling capacitors at a gain of -1, with its output common mode held at vcm (0.9 V). The amplifier has three stages with reversed nested Miller compensation and a common-mode loop for every stage. A 6-bit current DAC in the first stage trims the input offset, and an on-chip controller finds the code by a binary search on the output sign through an auto-zeroed comparator. The code is held in a register that can be restored from pins.

## Block diagram

```
                 Rin                                  Rf || Cf
 vinp ----------/\/\----+------------------------------/\/\------- voutp
 vinn ----------/\/\----|--+---------------------------/\/\------- voutn
                        |  |
                     +--v--v---+  a   +---------+  b   +---------+
                     | stage 1 |----->| stage 2 |----->| stage 3 |---> voutp, voutn
                     | + trim  |      +---------+      +---------+     (2 pF each)
                     |   DAC   |  <-- Cm2 (a to b)       ^
                     +----^----+  <-- Cm1 (a to out)     | cmfb_dda <-- vcm
                          |                                 |
                       code[5:0]  <-- trim_ctrl <-- cmp <-- comparator
 ibias --> bias_gen: one leg for each block
```

Stage 1 is a pfet_01v8_lvt pair with cascoded NMOS loads and the trim DAC steered into the load cascodes. Stage 2 is an NMOS pair on a tail with PMOS loads and a resistive common-mode sense. Stage 3 is a crossed class-A PMOS common-source output with NMOS sinks, held at vcm by a differential-difference amplifier. Cm1 (1.9 pF) runs from each stage-1 output to the driver output that is inverted from it, and Cm2 (2.6 pF) across stage 2, each with a nulling resistor.

## Views and ports

The driver is delivered as two views that are not yet joined in one layout. There is no hard macro until the signal path is drawn and assembled with the controller.

| View | Source | Drawn |
|---|---|---|
| adc_driver, analog subcircuit | `ip/adc_driver.spice` with the blocks under `ip/` | stage 1 and its trim DAC (`layout/stage1.py`), the rest as schematics |
| trim_ctrl, trim controller | `rtl/trim_ctrl.sv` | placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow (`flow/run.sh`) |

The analog subcircuit's ports:

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | analog in | driver inputs, source common mode 0.6 V |
| voutp, voutn | analog out | driver outputs, 2 pF each, common mode vcm |
| vcm | analog in | output common-mode reference, 0.9 V, also the trim DAC's reference |
| ibias | analog in | master bias current, 10 uA into the pin |
| d5 to d0 | in | trim code, from trim_ctrl's code[5:0] |
| search | in | the DAC's search cell, from trim_ctrl |
| cmp_en, az, sample, strobe | in | comparator phases, from trim_ctrl |
| cmp | out | comparator decision, to trim_ctrl's cmp |
| vdd, vss | supply | 1.71 to 1.89 V |

The controller's ports:

| Port | Direction | Description |
|---|---|---|
| clk | in | trim clock, 1 MHz nominal, at most 1.4 MHz |
| rst_n | in | asynchronous reset, active low, sets the code to 100000 |
| trim_start | in | a rising edge starts the production trim |
| load, code_in[5:0] | in | restore a stored code |
| cmp | in | comparator decision, from adc_driver's cmp |
| code[5:0] | out | trim code register, to adc_driver's d5 to d0 and to the system |
| busy | out | high while a trim runs |
| search, cmp_en, az, sample, strobe | out | to the adc_driver ports of the same names |

The integrator wires the two by name, as the function testbench does (`benches/function.sp`): code[5] to d5 down to code[0] to d0, and search, cmp_en, az, sample, strobe and cmp to the ports of the same names. Both views run from the same vdd and vss. Each logic input of adc_driver passes a kit buffer (sky130_fd_sc_hd__buf_2) inside the subcircuit, and cmp leaves through one, so the controller's cells see a standard-cell load. clk, rst_n, trim_start, load, code_in, code and busy are the system's pins.

## Operation

In normal operation the driver is an inverting amplifier at a gain of one, set by two 5 kOhm res_high_po resistors on each side. Each resistor is a square array of nine equal units, which by the kit's mismatch coefficients holds the ratio of Rf to Rin in each half to about 0.1 % sigma. The differential output follows -(vinp - vinn) within the settling time below, and the output common mode sits at vcm.

The code register is volatile, so a code must be trimmed or restored after every power-up. The trim DAC's reference needs up to 10.5 us from the start of a 2 us supply ramp to come within 1 %, so trim_start must not rise before 12 us.

| Sequence | Timing |
|---|---|
| trim_start, synchronised | high and then low for at least 2 clk cycles each; busy rises on the third clk edge after the rising edge |
| production trim | 30 clk cycles (6 bits of 5 cycles, 30 us at 1 MHz), both driver inputs held at the source common mode |
| restore | load high for at least 3 cycles of a running clk, code_in stable while load is high; code follows from the third clk edge after load rises |
| while busy | load and trim_start are ignored |

The trim clock may run at up to 1.4 MHz. The comparator's first preamplifier is band-limited near 1 MHz to keep the driver's noise out of the decisions, so a decision must allow the preamplifier to recover from the previous one before the next sample. Its testbench decides every 50 uV input right at every corner up to 1.7 MHz, and misses 1 of 10 at ss_hot at 2.0 MHz.

Each bit of the trim auto-zeroes the comparator for its first 2 cycles, samples from the 4th, strobes in the 5th and takes the decision at its end. During the search the DAC's search cell subtracts half a code step, so trial code t is tested halfway between t - 1 and t and the search ends on the nearest code.

## Operating range

Each line of this table was bracketed by `make range` (outside CI) at the five sign-off corners with nominal devices and stage 1 extracted, as one `signoff sim benches/range/range.toml` run a line whose log lands in `build/range`. The condition was moved one at a time from its nominal value, with every other condition nominal. The last column names the run in the Makefile (RANGE_name) and the row that fails first just outside the range.

| Condition | Range | Worst inside the range | First miss outside | Runs |
|---|---|---|---|---|
| supply vdd | 1.71 to 1.89 V | | | every testbench at the five corners |
| temperature | -40 to 85 C | | | every testbench at the five corners |
| output swing and differential input, gain -1 | +-1.2 V differential | settled error 0.39 mV against 1 mV at ff, 1.71 V, 85 C (0.35 mV at ff_hot) | 8.19 mV at +-1.4 V at ff, 1.71 V, 85 C, where the five corners stay within 0.78 mV (ss_hot); 188 mV at +-1.6 V, ss_hot | swing, swing_low_supply (closed-loop dc transfer against -R/(R + 50 Ohm) vin) |
| output swing within half an LSB of a straight line | +-1.2 V differential | end-point nonlinearity 0.029 mV at ff, 1.71 V, 85 C (0.009 mV at ss_hot) | 6.22 mV at +-1.4 V at ff, 1.71 V, 85 C, and 0.375 mV at +-1.4 V, ss_hot | swing, swing_low_supply |
| source common mode | 0.5 to 0.85 V | DC gain 90.5 dB at 0.5 V, ff_hot; settled error at most 0.35 mV | DC gain 89.2 dB at 0.45 V, ff_hot; at 0.9 V stage 1 leaves its range at ss_cold (15.7 mV of error) | input_cm, input_cm_gain, input_cm_edge |
| vcm | 0.8 to 0.975 V | DC gain 90.93 dB against 90 dB at 0.8 V, ff_hot, and 90.72 dB at ff, 1.71 V, 85 C; output common-mode error 5.41 mV against 10 mV at 0.975 V, ss_hot; trim span 6.33 mV against 6 mV at 0.8 V, ss_cold | DC gain 89.92 dB at 0.75 V, ff_hot, and 89.70 dB at ff, 1.71 V, 85 C; common-mode error 10.19 mV at 1.0 V, ss_hot | vcm, vcm_gain, vcm_low_supply, vcm_trim, vcm_low, vcm_high, vcm_function |
| load on each output | 0 to 2.5 pF | differential phase margin 55.3 deg at 2.5 pF, ff_hot; settling 114.5 ns with no load, ss_hot; common-mode margins at least 85 deg from 0 to 4 pF | phase margin 53.4 deg at 3 pF, ff_hot | load, load_edge, load_idle |
| acquisition | a 2 pF capacitor reset to 0 V switched onto each output through the SAR's transmission gate, at +-1 V differential | | | acquire testbench |
| supply ramp | 2 us to 50 us from 0 V, vcm ramped with vdd | | | function and powerup testbenches |
| trim clock | 250 kHz to 1.4 MHz | whole circuit at 1.4 MHz: code 32, offset at most 118 uV, error at most 0.28 mV; comparator alone right at every corner up to 1.7 MHz and down to 250 kHz | comparator: 1 of 10 decisions wrong at 2.0 MHz, ss_hot | clock, clock_slow, clock_function |
| ibias | 9 to 12 uA | gain-bandwidth 20.2 MHz at 9 uA, ss_hot; power 2.09 mW at 12 uA, tt; phase margin at least 57.1 deg and DC gain at least 92.05 dB at 12 uA | gain-bandwidth 18.6 MHz at 8 uA, ss_hot; power 2.63 mW at tt and DC gain 89.0 dB at ff_hot at 15 uA | ibias, ibias_low, ibias_high, ibias_function |

Fast devices on the low supply and hot leave the output stage the least headroom and the amplifier the least gain, so the swing and the DC gain at the low end of vcm were also run at 1.71 V on tt, ff_cold and ff_hot (swing_low_supply and vcm_low_supply), beside the ss corners, which sit at 1.71 V already. Their ff_hot run at 1.71 V is the ff_low_hot crossing of the crossings record, where the other testbenches ran only with every condition nominal. No other line of this table was run at ff and 1.71 V. The common-mode error and the trim were run at 0.75 V, below the vcm range, and not at its low end. At 0.75 V the common-mode error is at most 1.40 mV, and a trim at 0.75 V and at 1.0 V ends on code 32 with at most 129 uV of offset and 0.30 mV of error.

Some lines were run at fewer points than the others. At 9 uA of ibias only the open-loop testbench ran, and the settling, trim span, function error and the loops were run at 8 and 12 uA, where they pass (settling at most 132 ns, trim span at least 6.80 mV, error at most 0.29 mV). The common-mode loops were not run at 9 or 15 uA. Every trim in these runs used nominal devices and ended on code 32, and no trim over mismatch was run at the ends of a range. The whole-circuit testbench's measurement windows are fixed in time, so it runs only at 1 MHz and above, and the low end of the trim clock rests on the comparator testbench alone. At 250 kHz that testbench decides right at every corner, but at ff_cold and ff_hot its latch-delay reading is void because the output moves before the strobe in at least one decision, and this was not looked into. A slower clock was not tried in the set, and a hand run at 100 kHz stopped on a time step too small at 410 us. At 0.8 V, the low end of the vcm range, the trim span keeps 0.33 mV of margin at ss_cold. It would keep 6 uV at 0.75 V (6.006 mV) and misses at 0.7 V (5.67 mV).

## Electrical characteristics

Over 1.71 to 1.89 V and -40 to 85 C, 2 pF on each output, ibias = 10 uA, gain -1. The five sign-off corners are tt (1.80 V, 27 C), ss_cold and ss_hot (ss, 1.71 V, -40 C and 85 C, resistors and capacitors at their high corners) and ff_cold and ff_hot (ff, 1.89 V, -40 C and 85 C, low corners). Typ is the figure at tt (the worst at tt where a row has two loads or several loops), and Min and Max are taken over the five corners (and over 20 mismatch samples where the condition says so).

Every figure comes from the run `signoff run signoff/adc_driver.toml` on this revision, which is the run that CI makes (`bash .ci/run`). The column "Source" says what was simulated: "extracted" is the whole circuit with stage 1 and its trim DAC as the extracted layout and every other block as its schematic with estimated wire loads, "model" is the real-number model fitted at that corner, and "DAC schematic" is the trim DAC's own schematic.

| Parameter | Condition | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| DC gain, open loop | feedback network and 2 pF as load | 92.6 | 98.5 | 101.2 | dB | extracted |
| Gain-bandwidth, open loop | least \|A(f)\| f from 1 MHz up to the first 0 dB crossing | 21.8 | 26.3 | 33.8 | MHz | extracted |
| First 0 dB crossing, open loop | | 21.9 | 26.4 | 34.1 | MHz | extracted |
| Phase margin, differential loop | 2 pF and 0.3 pF loads | 57.3 | 63.5 | 77.1 | deg | extracted |
| Phase margin, common-mode loops | stage 1, stage 2 and output loops, 2 pF and 0.3 pF | 85.3 | 85.6 | 115.6 | deg | extracted |
| Settling to 0.1 % | 1 V differential output step, 2 pF and 0.3 pF | 59.5 | 88.8 | 113.1 | ns | extracted |
| Acquisition settling to 0.24 mV | 2 pF reset to 0 V switched onto each output, +-1 V differential | 58.0 | 58.0 | 81.9 | ns | extracted |
| Output common mode during acquisition | lowest, same condition | 0.39 | 0.44 | 0.48 | V | extracted |
| Input noise density, amplifier | 100 kHz, trim at mid-code | 10.8 | 13.1 | 14.9 | nV/rtHz | extracted |
| Output noise density, closed loop | 100 kHz, resistors included | 26.9 | 31.9 | 36.1 | nV/rtHz | extracted |
| Output noise, closed loop, integrated | differential, 10 Hz to 1 GHz into 2 pF | 201.7 | 239.4 | 281.1 | uV rms | extracted |
| THD | 1 Vpp differential at 100 kHz, closed loop, 2 pF, noise off | -134.6 | -112.6 | -108.3 | dBc | model |
| THD | 2 Vpp differential at 100 kHz, closed loop, 2 pF, ss_cold only | | | -89.2 | dBc | extracted |
| Input offset before trim, sigma | 20 mismatch samples a corner | 848 | 851 | 862 | uV | extracted |
| Input offset after trim | 20 mismatch samples a corner, largest magnitude | | 112.5 | 129.3 | uV | extracted |
| Trim decision noise | referred to the input, estimate from .noise, comparator's share counted twice | 22.7 | 25.9 | 31.4 | uV rms | extracted |
| Offset drift after a trim at 27 C | -40 to 85 C, box method, 20 samples at tt | 0.04 | 0.24 | 0.58 | uV/C | extracted |
| Trim span, each side of mid-code | referred to the input | 6.92 | 7.31 | 7.47 | mV | extracted |
| Trim step (LSB) | referred to the input, span over 31.5 codes | 220 | 232 | 237 | uV | extracted |
| Settled output error after power-up and trim | nominal devices | 0.23 | 0.25 | 0.28 | mV | extracted |
| Settled output error after power-up and trim | 20 mismatch samples a corner, largest | | 0.68 | 0.78 | mV | extracted |
| Output common-mode error | -1 V to +1 V differential output, vcm 0.85 to 0.95 V, nominal devices | 0.54 | 1.00 | 3.07 | mV | extracted |
| Output common-mode error | at rest and at +-1 V differential output, vcm 0.9 V, 20 mismatch samples a corner, largest | | 4.77 | 5.91 | mV | extracted |
| Output common mode after a 50 us supply ramp | off vcm, inputs at 0.6 V | 0.46 | 0.65 | 0.82 | mV | extracted |
| Trim DAC start-up | to 1 % after a 2 us supply ramp | 8.4 | 9.5 | 10.5 | us | DAC schematic |
| Power | idle after trim, feedback network included, tt only | | 1.73 | | mW | extracted |

For the offset after trim, Typ is the largest magnitude at tt and Max the largest at any corner. For the drift, Min, Typ and Max are the smallest, the mean and the largest of the 20 samples (sigma 0.14 uV/C). The trimmed codes lie between 26 and 39 at every corner, so the largest pre-trim offset of these 100 samples, 1.69 mV, uses less than a quarter of the span. The rows over mismatch give the largest of the 20 samples at tt as Typ and the largest at any corner as Max.

The offset drift is read by `benches/drift.sp`. It trims at 27 C by the same six-step search on the output sign, using operating points, holds the code, and reads the offset at -40, 27 and 85 C. The drift is the spread of the three offsets over 125 C. It grows with the distance of the code from mid-code, which suggests that the trim current and the offset that it cancels have different temperature coefficients.

The amplifier's noise is its differential output noise with noiseless feedback resistors, divided by the noise gain of 2. The closed-loop figure is the driver's own output noise, with its 5 kOhm resistors. Both come from ngspice's .noise on the operating point, with the trim DAC at mid-code.

## Noise into the SAR

The SAR samples the driver's noise over the whole band that the loop and the 2 pF loads leave open, so for twelve bits the figure that counts is the integrated noise on the sampling capacitors, not the density at 100 kHz. The outnoise testbench runs ngspice's .noise on the closed-loop driver, with its own resistors and 50 Ohm sources, from 10 Hz to 1 GHz into the 2 pF loads, and integrates the differential output noise. The table puts it beside the 2 pF's own kT/C and the quantization noise of a 12-bit SAR over +-1 V differential (488 uV steps, 141 uV rms), and gives the SNR of a full-scale sine (0.707 V rms) with the three added in power.

| Corner | Driver, 10 Hz to 1 GHz | kT/C of 2 pF, differential | Total with quantization | SNR | Effective bits |
|---|---|---|---|---|---|
| tt | 239.4 uV | 64.4 uV | 285.2 uV | 67.9 dB | 10.98 |
| ss_cold | 201.7 uV | 56.7 uV | 252.5 uV | 68.9 dB | 11.16 |
| ss_hot | 250.9 uV | 70.3 uV | 296.3 uV | 67.6 dB | 10.93 |
| ff_cold | 224.0 uV | 56.7 uV | 270.7 uV | 68.3 dB | 11.06 |
| ff_hot | 281.1 uV | 70.3 uV | 322.2 uV | 66.8 dB | 10.81 |

A noiseless driver would leave 155 uV and 73.2 dB (11.86 bits) at tt, and one at the project's row of 141 uV would leave 70.6 dB (11.43 bits). The driver misses that row by a factor of 1.4 to 2.0, so it limits a 12-bit SAR to about 10.8 to 11.2 effective bits.

The testbench also splits its figure by band, at the loop's crossover and at the frequency where the loop's phase reaches -180 deg, and by block. At tt the output density is flat near 30 nV/rtHz from 100 kHz to the 13.4 MHz crossover, of which stage 1 gives 25.8 nV/rtHz and the 5 kOhm resistors 18.1 nV/rtHz, and it falls only well above the crossover (plot below).

| tt, uV rms | below 1 MHz | to the crossover, 13.4 MHz | to -180 deg, 44.9 MHz | above | whole band |
|---|---|---|---|---|---|
| stage 1 | 25.8 | 84.0 | 97.1 | 40.3 | 137.0 |
| stage 2 | 0.5 | 24.0 | 82.4 | 57.7 | 103.4 |
| stage-3 sinks | 0.8 | 23.9 | 80.0 | 71.9 | 110.2 |
| stage-3 drivers | 0.3 | 11.9 | 42.3 | 39.0 | 58.7 |
| nulling resistors | 0.4 | 17.3 | 59.1 | 42.2 | 74.6 |
| feedback resistors | 18.1 | 58.9 | 49.6 | 15.5 | 80.6 |
| DDA and the rest | 1.3 | 5.0 | 7.4 | 12.2 | 15.2 |
| all | 31.6 | 110.2 | 174.4 | 117.5 | 239.4 |

Stage 1 and the feedback network alone, through a clean single-pole fall at the lowest crossover that the gain-bandwidth row allows, would give about 144 uV at ss_hot, so the row cannot be met without a much larger first stage and an output stage with far less noise above the crossover. The row stands in `signoff/pending` with its best figure, and the design notes give the split at ff_hot and the budget.

## Trim decisions under noise

ngspice's transients are noiseless, so the offset rows cannot see the noise that each comparator decision takes in. The decision testbench estimates it from .noise instead. It holds the comparator in its sample phase on the closed-loop driver at mid-code, integrates the noise at the latch input from 10 kHz to 1 GHz, and refers it to the amplifier input through the measured gain from there to the latch (the comparator's gain times the driver's noise gain of 2). Noise slower than a trim acts as offset, so the band starts at 10 kHz. The first preamplifier's band limit near 1 MHz keeps out most of the driver's wideband noise.

The comparator's own noise, mostly its first preamplifier and its input switches, is sampled twice: when the stage-2 clamps release at sample and again when the latch fires at strobe, one cycle later. Through the preamplifier's pole of 160 to 245 ns the two samples are uncorrelated, so this share counts twice in power. The testbench takes it from the per-device split of the same .noise run and adds it once more. The table gives the single sample, the comparator's share and the decision noise with both, from `signoff sim signoff/adc_driver.toml decision` at each corner with stage 1 extracted.

| Corner | Single sample | Comparator's share | Decision noise | Trim step | Pre-trim sigma | Trim yield at 250 uV |
|---|---|---|---|---|---|---|
| tt | 22.0 uV | 13.8 uV | 25.9 uV | 232.2 uV | 851 uV | 100.000 % |
| ss_cold | 22.8 uV | 18.0 uV | 29.1 uV | 219.8 uV | 862 uV | 100.000 % |
| ss_hot | 25.4 uV | 18.4 uV | 31.4 uV | 234.2 uV | 857 uV | 100.000 % |
| ff_cold | 19.8 uV | 11.2 uV | 22.7 uV | 227.8 uV | 848 uV | 100.000 % |
| ff_hot | 25.9 uV | 15.7 uV | 30.3 uV | 237.0 uV | 849 uV | 100.000 % |

The yield is computed by `benches/datasheet/trim_yield.py`. It runs the controller's six-step search on 200 000 parts drawn with a fixed seed, each with a Gaussian pre-trim offset of the corner's sigma over its 20 mismatch samples, and adds Gaussian noise of the corner's decision noise to each of the six decisions. A part passes when the offset left after its final code is at most 250 uV. "100.000 %" means that none of the 200 000 failed. The script leaves out the DAC's step errors and the comparator's residual offset, which the offset row over mismatch covers. At the row's own limit of 55 uV the yield would be 99.91 % at ss_cold, and at the 110 uV that the comparator took in before its band limit, 96.1 %.

## Amplifier model

`model/amp_model.sv` is a real-number SystemVerilog model of the amplifier. It writes the differential gain as the node equations of the three stage outputs and the two Miller branches, so its poles and the Miller zeros come from the same elements as in the circuit. Stage 3's current follows a seventh-order curve of its input inside the node equations, so the loop suppresses its distortion as in the circuit. Stage 1's current saturates (slew), the input carries a seeded white noise source at the amplifier's 100 kHz density and the trim DAC's offset, and the output passes the swing limits.

The model bench (`model/bench.py`) fits every parameter at the corner that it runs at, from three simulations of the blocks through the sign-off netlists:

- the amplifier with its Miller branches taken out, driven at its input and by a test current into each stage output in turn, whose admittance matrix gives each stage's transconductance, delay, feedback capacitance, and node conductance and capacitance;
- the compensation and feedback parts alone, which give Cm1, Cm2, their nulling resistors, Rin and Rf;
- the driver in its loop, whose dc transfer gives stage 3's curve and the swing, whose 2 V step gives the slew rate, and whose codes 0 and 63 give the trim step. The input noise comes from .noise on the whole amplifier.

It then runs the model in Icarus. The unity-gain bandwidth comes from a sweep of the open-loop model and the THD from the closed loop at 100 kHz with the model's noise off, from two whole periods after one period of settling.

| Corner | Transistors, UGB | Model, UGB | Error | THD (model) |
|---|---|---|---|---|
| tt | 26.4 MHz | 27.6 MHz | 4.7 % | -112.6 dBc |
| ss_cold | 28.5 MHz | 29.8 MHz | 4.5 % | -111.7 dBc |
| ss_hot | 21.9 MHz | 22.8 MHz | 4.4 % | -108.3 dBc |
| ff_cold | 34.0 MHz | 35.8 MHz | 5.2 % | -134.6 dBc |
| ff_hot | 26.4 MHz | 27.7 MHz | 5.0 % | -120.7 dBc |

The thd testbench (`model/thd.py`) checks the THD against the transistors at ss_cold and 2 Vpp, where the distortion stands far above what the transient itself can add. It fits the model there and runs its tone at 2 Vpp differential and 100 kHz, and a transient of the whole driver with stage 1 extracted runs the same tone. In the same transient a linear network of the same gain, around an ideal amplifier, shares the sources and every time step, and its THD is the floor of the transient and its record. The model gives -89.21 dBc and the transistors -89.22 dBc, and the floor lies at -183.3 dBc, 94.1 dB below. The third and fifth harmonics agree within 0.1 dB. Most of the static nonlinearity lies in stage 3 with the output conductance, which is why one stage-3 curve carries the model's distortion.

The model bench compares first 0 dB crossings, of the transistors' open-loop gain and of the model's. With the gain shelf gone they lie 5 to 10 % above the gain-bandwidth read from the slope.

The specification allows 15 % between the model's and the transistors' unity-gain bandwidth. The model's open-loop load is the feedback network's resistance alone, read from one unit of each array. In this revision Cf doubled and the DDA's Miller capacitors grew, the transistors' crossing fell by about 7 %, and the model's error rose from 2.1 to 2.6 % to 4.4 to 5.2 %. Note that the model's input noise is white at its 100 kHz density and leaves out the flicker noise below about 15 kHz.

## Trim controller

The controller (`rtl/trim_ctrl.sv`) goes through the PDK's stock OpenROAD flow on sky130hd (`flow/run.sh`, `make flow`) to a routed block, timed at the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a 5 % derate. The same run of `signoff run signoff/adc_driver.toml` gives a worst setup slack of 0.382 ns, a worst hold slack of 0.195 ns, and no routing, DRC or antenna violations.

The controller's sign-off bench (`benches/logic/run.sh`) fits the model at tt and runs 44 complete trims around it, with a behavioural comparator, over offsets of both signs, at and near code boundaries and beyond the span at both ends. Each trim must end on the code that leaves the smallest residual offset. It also checks restores with load, a trim after a restore, a load and a start while busy, and the sequence of every output. The reset bench resets four controllers, with the clock running and with it stopped, and counts unknown outputs. Both counts are 0 in this run.

## Plots

Each plot is made by a committed script in `benches/datasheet` from a table that a bench writes, with `make datasheet`. Stage 1 is the extracted layout and every other block the schematic, with nominal devices.

Open-loop gain and phase at the five corners (openloop bench). The gain falls through 0 dB at -128 to -151 deg, with no shelf above unity. The amplifier is only used in the gain -1 loop, with a feedback factor of about one half, which crosses over near 13 MHz at tt with the margins above.

![Open-loop gain and phase](plots/openloop.png)

Settling of a 1 V differential output step at tt, with the 0.1 % band (settle bench).

![Settling step](plots/settle.png)

Noise at tt from 10 Hz to 1 GHz, the amplifier referred to its input and the closed-loop output (the noise_sweep bench of `benches/datasheet/datasheet.toml`). The closed-loop density stays near 30 nV/rtHz up to about 30 MHz and falls above the output pole pair near 70 MHz, and its integral into 2 pF is the 239 uV rms of the table. The rise near 20 MHz comes from the later stages once the loop runs out of gain, not from the input pair.

![Noise spectrum](plots/noise.png)

Input-referred offset against trim code at tt, all 64 codes (the trim_sweep bench of the same configuration). One code step is 232.2 uV, and every step lies between 232.1 and 232.4 uV.

![Offset against trim code](plots/trim.png)

The drawn first stage with its trim DAC, 220 by 392 um (`layout/stage1.py`, plotted by `layout/plot_stage1.py`). `signoff run signoff/stage1.toml` finds no DRC errors in the PDK's KLayout deck or in Magic's full rules, an LVS match, and an input noise of 10.9 to 15.0 nV/rtHz on the extracted layout.

![Stage 1 layout](stage1_layout.png)

## Known limits

The integrated output noise misses the project's row of 141 uV rms at every corner (201.7 to 281.1 uV, "Noise into the SAR" above). Its split shows that no design within the gain-bandwidth row and stage 1's headroom can meet it, and it stands in `signoff/pending` with its best figure.

The driver is two views, the analog subcircuit and the routed controller, and not yet a hard macro. Only stage 1 and its trim DAC are drawn, and every other block is simulated from its schematic with estimated wire loads.

The output common mode over mismatch and the gain error over mismatch, which missed in the previous revision, are now rows of the sign-off run over 20 samples at every corner, with 5.91 mV against 10 mV and 0.78 mV against 1 mV at worst. During a slow supply ramp at ss_cold the outputs can swing about +-1 V differential while vdd passes from about 1.25 to 1.48 V, below the operating range, and they settle before vdd reaches 1.71 V (design notes, "Differential burst during a slow supply ramp"). Chopped operation is not part of this design.
