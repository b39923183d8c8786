# adc_driver datasheet

The adc_driver is a trimmed, fully differential driver for the 12-bit SAR ADC of a 1.8 V microcontroller, built as a SKY130 (sky130A) hard macro. It takes a differential signal at a source common mode of 0.6 V and drives the SAR's 2 pF sampling capacitors at a gain of -1, with its output common mode held at vcm (0.9 V). The amplifier has three stages with reversed nested Miller compensation and a common-mode loop for every stage. A 6-bit current DAC in the first stage trims the input offset, and an on-chip controller finds the code by a binary search on the output sign through an auto-zeroed comparator. The code is held in a register that can be restored from pins.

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

Stage 1 is a pfet_01v8_lvt pair with cascoded NMOS loads and the trim DAC steered into the load cascodes. Stage 2 is an NMOS pair on a tail with PMOS loads and a resistive common-mode sense. Stage 3 is a crossed class-A PMOS common-source output with NMOS sinks, held at vcm by a differential-difference amplifier. Cm1 (2.5 pF) runs from each stage-1 output to the driver output that is inverted from it, and Cm2 (2.6 pF) across stage 2, each with a nulling resistor.

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | analog in | driver inputs, source common mode 0.6 V |
| voutp, voutn | analog out | driver outputs, 2 pF each, common mode vcm |
| vcm | analog in | output common-mode reference, 0.9 V, also the trim DAC's reference |
| ibias | analog in | master bias current, 10 uA into the pin |
| clk | in | trim clock, 1 MHz |
| rst_n | in | asynchronous reset, active low, sets the code to 100000 |
| trim_start | in | a rising edge starts the production trim |
| load, code_in[5:0] | in | restore a stored code |
| code[5:0] | out | trim code register |
| busy | out | high while a trim runs |
| vdd, vss | supply | 1.71 to 1.89 V, one supply for the analog blocks and the logic |

## Operation

In normal operation the driver is an inverting amplifier at a gain of one, set by two 10 kOhm res_high_po resistors on each side. The differential output follows -(vinp - vinn) within the settling time below, and the output common mode sits at vcm.

The code register is volatile, so a code must be trimmed or restored after every power-up. The trim DAC's reference needs up to 10.5 us from the start of a 2 us supply ramp to come within 1 %, so trim_start must not rise before 12 us.

| Sequence | Timing |
|---|---|
| trim_start, synchronised | high and then low for at least 2 clk cycles each; busy rises on the third clk edge after the rising edge |
| production trim | 30 clk cycles (6 bits of 5 cycles, 30 us at 1 MHz), both driver inputs held at the source common mode |
| restore | load high for at least 3 cycles of a running clk, code_in stable while load is high; code follows from the third clk edge after load rises |
| while busy | load and trim_start are ignored |

Each bit of the trim auto-zeroes the comparator for its first 2 cycles, samples from the 4th, strobes in the 5th and takes the decision at its end. During the search the DAC's search cell subtracts half a code step, so trial code t is tested halfway between t - 1 and t and the search ends on the nearest code.

## Electrical characteristics

Over 1.71 to 1.89 V and -40 to 85 C, 2 pF on each output, ibias = 10 uA, gain -1. The five sign-off corners are tt (1.80 V, 27 C), ss_cold and ss_hot (ss, 1.71 V, -40 C and 85 C, resistors and capacitors at their high corners) and ff_cold and ff_hot (ff, 1.89 V, -40 C and 85 C, low corners). Typ is the figure at tt (the worst at tt where a row has two loads or several loops), and Min and Max are taken over the five corners (and over 20 mismatch samples where the condition says so).

Every figure comes from the run `signoff run signoff/adc_driver.toml` on this revision, which is the run that CI makes (`bash .ci/run`). The column "Source" says what was simulated: "extracted" is the whole circuit with stage 1 and its trim DAC as the extracted layout and every other block as its schematic with estimated wire loads, "model" is the real-number model fitted at that corner, and "DAC schematic" is the trim DAC's own schematic.

| Parameter | Condition | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| DC gain, open loop | feedback network and 2 pF as load | 97.2 | 102.9 | 105.3 | dB | extracted |
| Unity-gain bandwidth, open loop | first 0 dB crossing | 43.5 | 49.9 | 65.1 | MHz | extracted |
| Phase margin, differential loop | 2 pF and 0.3 pF loads | 62.5 | 69.1 | 83.6 | deg | extracted |
| Phase margin, common-mode loops | stage 1, stage 2 and output loops, 2 pF and 0.3 pF | 86.1 | 86.3 | 128.2 | deg | extracted |
| Settling to 0.1 % | 1 V differential output step, 2 pF and 0.3 pF | 63.0 | 85.4 | 112.2 | ns | extracted |
| Input noise density, amplifier | 100 kHz, trim at mid-code | 10.8 | 13.2 | 14.9 | nV/rtHz | extracted |
| Output noise density, closed loop | 100 kHz, resistors included | 30.7 | 36.8 | 42.0 | nV/rtHz | extracted |
| THD | 1 Vpp differential at 100 kHz, closed loop, 2 pF | -89.0 | -85.8 | -81.2 | dBc | model |
| Input offset before trim, sigma | 20 mismatch samples a corner | 717 | 723 | 727 | uV | extracted |
| Input offset after trim | 20 mismatch samples a corner, largest magnitude | | 117.6 | 123.8 | uV | extracted |
| Offset drift after a trim at 27 C | -40 to 85 C, box method, 20 samples at tt | 0.03 | 0.28 | 0.68 | uV/C | extracted |
| Trim span, each side of mid-code | referred to the input | 6.94 | 7.33 | 7.49 | mV | extracted |
| Trim step (LSB) | referred to the input, span over 31.5 codes | 220 | 233 | 238 | uV | extracted |
| Settled output error after power-up and trim | nominal devices | 0.25 | 0.25 | 0.73 | mV | extracted |
| Output common-mode error | -1 V to +1 V differential output, vcm 0.85 to 0.95 V | 0.70 | 1.73 | 2.54 | mV | extracted |
| Trim DAC start-up | to 1 % after a 2 us supply ramp | 8.4 | 9.5 | 10.5 | us | DAC schematic |
| Power | idle after trim, feedback network included, tt only | | 1.71 | | mW | extracted |

For the offset after trim, Typ is the largest magnitude at tt and Max the largest at any corner. For the drift, Min, Typ and Max are the smallest, the mean and the largest of the 20 samples (sigma 0.19 uV/C). The trimmed codes lie between 26 and 39 at every corner, so the largest pre-trim offset of these 100 samples, 1.54 mV, uses a fifth of the span.

The offset drift is read by `benches/drift.sp`. It trims at 27 C by the same six-step search on the output sign, using operating points, holds the code, and reads the offset at -40, 27 and 85 C. The drift is the spread of the three offsets over 125 C. It grows with the distance of the code from mid-code, which suggests that the trim current and the offset that it cancels have different temperature coefficients.

The amplifier's noise is its differential output noise with noiseless feedback resistors, divided by the noise gain of 2. The closed-loop figure is the driver's own output noise, with its 10 kOhm resistors. Both come from ngspice's .noise on the operating point, with the trim DAC at mid-code.

## Amplifier model

`model/amp_model.sv` is a real-number SystemVerilog model of the amplifier. It writes the differential gain as the node equations of the three stage outputs and the two Miller branches, so its poles and the Miller zeros come from the same elements as in the circuit. Stage 1's current saturates (slew), the input carries a seeded white noise source at the amplifier's 100 kHz density and the trim DAC's offset, and the output passes a fifth-order polynomial and the swing limits.

The model bench (`model/bench.py`) fits every parameter at the corner that it runs at, from three simulations of the blocks through the sign-off netlists:

- the amplifier with its Miller branches taken out, driven at its input and by a test current into each stage output in turn, whose admittance matrix gives each stage's transconductance, delay, feedback capacitance, and node conductance and capacitance;
- the compensation and feedback parts alone, which give Cm1, Cm2, their nulling resistors, Rin and Rf;
- the driver in its loop, whose dc transfer gives the output polynomial and swing, whose 2 V step gives the slew rate, and whose codes 0 and 63 give the trim step. The input noise comes from .noise on the whole amplifier.

It then runs the model in Icarus. The unity-gain bandwidth comes from a sweep of the open-loop model and the THD from the closed loop at 100 kHz.

| Corner | Transistors, UGB | Model, UGB | Error | THD (model) |
|---|---|---|---|---|
| tt | 49.9 MHz | 50.8 MHz | 1.8 % | -85.8 dBc |
| ss_cold | 65.0 MHz | 66.3 MHz | 2.0 % | -86.1 dBc |
| ss_hot | 45.3 MHz | 46.2 MHz | 1.8 % | -81.2 dBc |
| ff_cold | 58.5 MHz | 59.5 MHz | 1.7 % | -89.0 dBc |
| ff_hot | 43.4 MHz | 44.1 MHz | 1.6 % | -83.9 dBc |

The specification allows 15 % between the model's and the transistors' unity-gain bandwidth. Note that the model's input noise is white at its 100 kHz density and leaves out the flicker noise below about 15 kHz.

## Trim controller

The controller (`rtl/trim_ctrl.sv`) goes through the PDK's stock OpenROAD flow on sky130hd (`flow/run.sh`, `make flow`) to a routed block, timed at the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a 5 % derate. The same run of `signoff run signoff/adc_driver.toml` gives a worst setup slack of 0.336 ns, a worst hold slack of 0.198 ns, and no routing, DRC or antenna violations.

The controller's sign-off bench (`benches/logic/run.sh`) fits the model at tt and runs 44 complete trims around it, with a behavioural comparator, over offsets of both signs, at and near code boundaries and beyond the span at both ends. Each trim must end on the code that leaves the smallest residual offset. It also checks restores with load, a trim after a restore, a load and a start while busy, and the sequence of every output. The reset bench resets four controllers, with the clock running and with it stopped, and counts unknown outputs. Both counts are 0 in this run.

## Plots

Each plot is made by a committed script in `benches/datasheet` from a table that a bench writes, with `make datasheet`. Stage 1 is the extracted layout and every other block the schematic, with nominal devices.

Open-loop gain and phase at the five corners (openloop bench). The phase at the open-loop 0 dB crossing is close to -180 deg. The amplifier is only used in the gain -1 loop, with a feedback factor of about one half, which crosses over near 11 MHz at tt with the margins above.

![Open-loop gain and phase](plots/openloop.png)

Settling of a 1 V differential output step at tt, with the 0.1 % band (settle bench).

![Settling step](plots/settle.png)

Noise at tt, the amplifier referred to its input and the closed-loop output (the noise_sweep bench of `benches/datasheet/datasheet.toml`). Above the loop's crossover the noise gain is no longer 2, so the peak near 32 MHz is the loop's noise gain and not noise of the input pair.

![Noise spectrum](plots/noise.png)

Input-referred offset against trim code at tt, all 64 codes (the trim_sweep bench of the same configuration). One code step is 232.8 uV, and every step lies between 232.7 and 233.0 uV.

![Offset against trim code](plots/trim.png)

The drawn first stage with its trim DAC, 220 by 392 um (`layout/stage1.py`, plotted by `layout/plot_stage1.py`). `signoff run signoff/stage1.toml` finds no DRC errors in the PDK's KLayout deck or in Magic's full rules, an LVS match, and an input noise of 10.9 to 15.0 nV/rtHz on the extracted layout.

![Stage 1 layout](stage1_layout.png)

## Known limits

Over 20 mismatch samples at ss_cold (`make mismatch`, outside CI) two figures of the project's own miss their limits. The output common-mode error reaches 70 mV against 10 mV, from mismatch in the DDA's folding sources, and the settled output error reaches 3.7 mV against 1 mV. The latter is gain error of the res_high_po ratio, which the offset trim cannot remove. Both stand in `signoff/pending`. Chopped operation is not part of this macro.
