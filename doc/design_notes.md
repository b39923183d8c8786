# adc_driver design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic runs at the typical corner unless an entry says otherwise.

## Mirror ratios off by up to 40 %

The bias legs came out 20 to 40 % away from their drawn ratios (a 4 uA leg gave 3.1 uA). The kit's continuous models bin on total width, so a narrow device or one of two or three fingers does not scale with its width. A device-by-device check against an eight-finger reference showed errors from -39 % to +19 %. Mirrors are now ratioed by whole 2 um (NMOS) or 4 um (PMOS) fingers with four or more to a device, or by repeated copies of one device (the output-stage diode, the DDA tails, the stage-1 load diode).

## Stage-1 common-mode loop out of range

The stage-2 common source sat at 0.39 V against a 0.22 V reference, with the stage-1 pair close to triode. The OTA's tail was too small for the range the loop needed, and the split load was not centred. The OTA tail went to 12 uA, its output diode became a copy of a stage-1 common-mode device, and the fixed part of the load was sized so that the loop sits mid-range.

## Open-loop gain of 72 dB

The pfet_01v8_lvt pair at L = 0.5 um had 37 kOhm of output resistance, and stages 2 and 3 at L = 0.5 um gave about 21 dB each. The pair became 128/1 um (gm/Id near 14 at 32 uA), and stages 2 and 3 went to L = 1 um. The gain rose to 91 to 92 dB. Stage 3 stays loaded by the 20 kOhm feedback path, which sets most of what is left.

## Input noise of 17.5 nV/rtHz

The NMOS loads of stage 1 (L = 5 um, Vov near 0.18 V) gave 19 nV/rtHz each at the output, thermal and flicker about equal, against 13 nV/rtHz for each input device. The loads went to L = 10 um with an overdrive near 0.3 V, the cascode floor rose to 0.45 V to make room, and the common-mode part of each load became a 3/10 um device. The noise fell to 13.0 nV/rtHz.

## Stage-1 common-mode OTA cut off

With the L = 10 um common-mode devices, their diode sits near 0.94 V, above the common source of the OTA's PMOS pair (near 0.75 V), so the pair had no drain voltage. The OTA now loads its pair with low NMOS diodes and folds the output current up through an NMOS and a PMOS mirror into the copy diode.

## Common-mode relaxation oscillation at power-up

In the first whole-circuit run the trim ended 3 to 5 mV off. The amplifier had powered up into a 2.5 MHz common-mode limit cycle (output common mode from 0.46 to 1.77 V), although every small-signal run, which starts at the operating point, was clean. The stage-2 load gates followed b through the 500 kOhm sense against 2.4 pF of gate, about 0.6 us, so b collapsed whenever a moved. The stage-2 tail then went into triode and closed the positive common-mode loop through Cm1 that the source-coupled second stage is meant to remove. Each sense resistor now has a 1 pF bypass capacitor, the stage-2 reference went from 0.22 to 0.28 V, and the stage-2 tail and pair were widened, so the tail keeps its saturation through the swing. A power-up transient of the amplifier alone now settles.

## Slow settling with the sampling capacitors off

After the bypass capacitors were added, the open-loop response peaked near 60 MHz and the 1 V step took 350 ns to settle with 0.3 pF loads. The inner Miller capacitor went from 0.5 to 1.15 pF, and both loads now settle in about 72 ns.

## Loop margins from a reversed current injection

The loop and cmloop testbenches first reported 86 to 96 deg for the differential loop and only 8 deg at ss_cold for the stage-2 load loop. The known-answer runs of the margin measurement (`tests/run_measure.sh`) then failed against ideal two-pole loops: 152 deg where 72.6 was right, and 64 deg where 54.5 was right. The current-injection ratio of Tian's probe had its sign reversed in both testbenches. The current that leaves the injection node towards the plant is the negative of the probe source's branch current, so Ti is -(1 + i)/i for one probe and -(2 + i)/i for the differential pair. With the sign corrected, `signoff sim signoff/adc_driver.toml cmloop loop` at all five corners (schematic) gives 68 to 78 deg for the differential loop and 81 to 110 deg for the three common-mode loops, at 2 pF and at 0.3 pF. The 8 deg figure was an artefact of the probe.

The phase of the opened stage-2 and output loops winds upwards through 360 deg before their crossover. The margin measurement now keeps the sign of a lagging loop, so a crossover beyond -180 deg gives a negative margin, and takes the angle between T and -1 for a phase that has wound upwards. The power-up in the function testbench and the common-mode kick in the settle testbench show the closed loops settle.

## Power-up limit cycle with smaller sense bypass capacitors

While the reversed probe still showed a small stage-2 margin, the 1 pF bypass capacitors were cut to 128 fF and then 242 fF, alone and with the sense resistors at 150, 250 or 350 kOhm or the stage-2 reference at 0.32 V. Every variant powered up at ss_cold into a 6.5 MHz common-mode limit cycle (output common mode from 0.45 to 1.59 V), and with 242 fF the function testbench at ss_cold ended 4.6 mV off with 0.97 mW drawn. The output common mode lifts the amplifier's input common mode, the PMOS pair starves at ss_cold, a collapses and the stage-2 tail goes into triode, and with slow load gates b then swings the output stage, whose sinks the DDA can pull to only twice their nominal current. The 1 pF capacitors make the loads diodes at high frequency and break the cycle, so they stay.

## DC gain short at ff_hot

At ff_hot the open-loop gain is 81.7 dB against 90. The input pair keeps only about 0.28 V of source-drain voltage there (tail node 1.08 V, a at 0.80 V), so its output resistance sets the stage-1 gain, and stage 3 loses gain to the 20 kOhm feedback load. These variants were run with `signoff sim signoff/adc_driver.toml openloop --corner ff_hot` on the schematic:

| Variant | ff_hot | tt | Note |
|---|---|---|---|
| pair 192/1.5 um | 86.1 dB | 96.3 dB | |
| pair 128/1.5 um | 87.1 dB | | response peaks, first 0 dB crossing at 36 MHz |
| stage 3 1.5 times wider | 84.0 dB | | |
| pair 192/1.5 um and stage 3 1.5 times wider | 88.4 dB | 98.3 dB | ugb 86 to 91 MHz |
| the same with stage-2 pair L = 1.5 um | 87.7 dB | | |
| pair 192/2 um and stage 3 1.5 times wider | 89.7 dB | 100.2 dB | response peaks near 60 to 90 MHz, first crossing 36 MHz at tt |

None reaches 90 dB without a peaking open-loop response, so the committed sizes stay and the row is pending. A cascoded stage-2 pair would add about 5 dB but changes the architecture.

## Output common mode 50 to 180 mV off vcm

The previous DDA held the output common mode with about 11 dB of loop gain. Its nfet_01v8_lvt pairs were degenerated and loaded by PMOS diodes, and the sensed current went into a diode that the stage-3 sinks copied. At rest the output sat below vcm, and with a large differential output the square law of the class-A drivers lifted the common mode, since the loop could not pull it back. The lvt pairs could also not follow a gate down to 0.4 V, because their sources would have had to go below vss.

The DDA is now a folded cascode with a high-impedance output that drives the sink gates directly. Its pairs are native devices (nfet_03v3_nvt, 10/0.9 um), whose sources stay between 0.3 and 1.25 V for gates from 0.4 to 1.4 V, with split 5 uA tails and 160 kOhm between them. The pair drains fold into 25 uA pfet_01v8_lvt sources, and lvt cascodes carry the difference down to an NMOS mirror. The cascode gate is a copy of a cascode under a 25 kOhm drop, which keeps the folding nodes about 0.27 V below vdd at every corner. The loop is compensated by a 0.24 pF Miller capacitor from each output to the sink gates, which splits the pole at the sink gates from the output pole. The DDA bias leg in bias_gen went from 6 to 10 uA.

The loop gain is read at 10 Hz from the output probe of `signoff sim signoff/adc_driver.toml cmloop --corner NAME` (figure loop_gain_db, flat to 10 kHz), and the error from `signoff sim signoff/adc_driver.toml cmerror --corner NAME`, which sweeps the differential output from -1 to +1 V at vcm of 0.85, 0.90 and 0.95 V. All figures are from the schematic, and the figures before the change come from the same testbenches run on the previous DDA.

| Corner | Error before | Error after | Output loop gain before | Output loop gain after | Output loop margin, 2 pF and 0.3 pF |
|---|---|---|---|---|---|
| tt | 133.6 mV | 1.55 mV | 11.0 dB | 50.3 dB | 89.1 and 100.4 deg |
| ss_cold | 183.5 mV | 1.50 mV | 10.8 dB | 50.7 dB | 90.9 and 100.4 deg |
| ss_hot | 149.1 mV | 2.28 mV | 11.1 dB | 50.2 dB | 91.2 and 101.7 deg |
| ff_cold | 48.6 mV | 0.58 mV | 11.0 dB | 50.2 dB | 85.9 and 98.6 deg |
| ff_hot | 86.0 mV | 1.64 mV | 10.8 dB | 49.3 dB | 86.9 and 100.3 deg |

At the crossing corners (`signoff sim benches/crossings/crossings.toml cmerror --corner NAME`, and cmloop) the error is 2.23 mV at ff_low_hot, 0.65 mV at ss_rc_low and 2.08 mV at ff_rc_high, with 48.9 to 50.6 dB of loop gain and at least 83.8 deg of margin. The Miller capacitors load each output a little, so the unity-gain bandwidth fell from 66.0 to 62.6 MHz at tt and the differential margin is now 67.4 to 77.0 deg, while the open-loop gain rose slightly (91.4 to 91.7 dB at tt, 81.7 to 82.4 dB at ff_hot). The whole circuit at tt draws 1.49 mW and ends 0.27 mV off, and at the other corners it ends 0.40 to 0.74 mV off (`signoff sim signoff/adc_driver.toml function --corner NAME --samples 0`).

## Latch decisions flipped by the solver

In the comparator's own testbench a 16 mV decision flipped with ngspice's default integration, because the solver stepped across the regeneration. That testbench sets method=gear, trtol=1 and reltol=1e-4.

## Power-up limit cycle with starved folding nodes

The first folded-cascode DDA had 10 uA tails and 30 uA folding sources, with pfet_01v8 bias and folding devices. At ss_cold the function testbench did not finish in 15 minutes (`signoff sim signoff/adc_driver.toml function --corner ss_cold --samples 0`). A power-up transient of the driver alone at ss_cold showed why. Near vdd = 1.2 V the stage-3 drivers come on before the sinks can pull, so the output common mode overshoots to 1.2 V. Both pairs then steer their whole 40 uA into one folding node, which the 30 uA source cannot feed, so that node fell to vss and the loop stopped pulling back. The common mode then swung down to 0.55 V, stage 1 starved as in the earlier power-up entries, and the amplifier fell into a 10 MHz differential limit cycle (plus and minus 1.55 V) that stayed at full supply. The pfet_01v8 threshold of about 1.15 V at ss_cold made it worse, because the DDA's PMOS side only woke up above 1.3 V.

Moving the PMOS devices to pfet_01v8_lvt alone did not help. The tails are now 5 uA, so the pairs can steer at most 20 uA into a folding node against its 25 uA source, and the 160 kOhm degeneration keeps the linear range. The power-up at ss_cold is now clean, and the function testbench there ends 0.40 mV off with 104.6 uV of offset after the trim (`signoff sim signoff/adc_driver.toml function --corner ss_cold --samples 0`, schematic).

## Slow operating points in the common-mode error testbench

Every operating point of the whole driver needs dynamic gmin stepping when ngspice runs in the HSPICE-compatible mode that the sign-off tool selects, so each point of a dc sweep costs about a second. The same sweep took as long with the previous DDA. The cmerror testbench therefore uses 27 points and takes about 25 s at tt. Note that nfet_03v3_nvt in the kit's 0.6 to 0.908 um length bin also makes the output loop alone (stage 3 and the DDA on an ideal bias) fail Newton at every point, which L = 0.55 um or nfet_05v0_nvt do not. We kept L = 0.9 um, because the shorter bin has a negative threshold that leaves too little drain voltage at a gate of 1.4 V, and the nfet_05v0_nvt sources sit below 0.1 V at ss_cold for a gate of 0.4 V.

## Output common-mode offset under mismatch

With the kit's mismatch switched on, the output common mode at rest moved by -29 to +68 mV over six seeds at tt, against 1 mV without mismatch (operating points of the cmerror circuit, schematic). The DDA's common-mode transconductance is only about 11 uS, because of the 160 kOhm degeneration, while each folding source carries 25 uA. At seed 4 the two sources differ by 0.8 uA (3 %), and that alone accounts for about 70 mV. The previous DDA moved by up to 25 mV over three of the same seeds.

Folding sources and mirror at L = 4 um, tails at 32/8 um and natives at 20/0.9 um cut the spread to -10 to +23 mV. With those sizes the driver fell back into the 10 MHz differential limit cycle at power-up at ss_cold (plus and minus 1.54 V), so they were not kept and the offset is still open.
