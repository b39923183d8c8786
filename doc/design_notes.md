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

At ff_hot the open-loop gain was 81.7 dB against 90, with 90.3 to 94.2 dB at the other corners. Stage 1 gave only 26.4 dB there (33.6 dB at tt), because the input pair kept 0.28 V of source-drain voltage (tail node 1.08 V, a at 0.80 V), where a pfet_01v8_lvt at L = 1 um has an intrinsic gain near 21. The first variants kept these levels and only resized:

| Variant | ff_hot | tt | Note |
|---|---|---|---|
| pair 192/1.5 um | 86.1 dB | 96.3 dB | |
| pair 128/1.5 um | 87.1 dB | | response peaks, first 0 dB crossing at 36 MHz |
| stage 3 1.5 times wider | 84.0 dB | | |
| pair 192/1.5 um and stage 3 1.5 times wider | 88.4 dB | 98.3 dB | ugb 86 to 91 MHz |
| the same with stage-2 pair L = 1.5 um | 87.7 dB | | |
| pair 192/2 um and stage 3 1.5 times wider | 89.7 dB | 100.2 dB | response peaks near 60 to 90 MHz, first crossing 36 MHz at tt |

The level of a is the stage-2 common source plus the Vgs of the stage-2 pair (0.50 to 0.62 V with its body effect), so the cascodes do not set it. They hold 0.29 to 0.38 V where 0.15 V would do, but that spare cannot go to the pair. A lower cascode gate only lowers c, and at ff_hot the fixed load already sits at the edge of triode (c at 0.41 V against a Vdsat of 0.42 V), so vcasn stays as it was. We lowered a from the stage-2 side instead and took the rest from longer devices. The stage-2 reference went from 0.28 to 0.24 V, which moves a down by 0.04 to 0.05 V. Going further to 0.20 V gains another 0.05 V, but it leaves the stage-2 tail only 0.1 V above its Vdsat at ff_cold, and the power-up depends on that tail staying saturated, so we kept 0.24 V. Note that at ff_hot the stage-2 common source sits 20 to 40 mV above its reference, because the PMOS pair of the stage-1 common-mode OTA runs in triode there, which also holds a up.

The steps below were run with `signoff sim signoff/adc_driver.toml openloop --corner NAME` on the schematic (gain at ff_hot, lowest gain of the other four corners):

| Step | ff_hot | Others from | Note |
|---|---|---|---|
| stage-2 reference 0.20 V, pair 128/2 um | 92.0 dB | 99.3 dB | clean 0 dB crossing at 24 MHz at ss_hot, noise 16.4 nV/rtHz |
| pair 256/2 um | 94.1 dB | 99.9 dB | loop margin 49 deg at tt, gate capacitance on the feedback node |
| pair 128/1.5 um, loads 28/20 um | 91.2 dB | 97.8 dB (tt only) | noise 14.4 nV/rtHz at ss_hot |
| stage-2 tail 380 uA | 89.6 dB | 96.7 dB | a rose with the stage-2 Vgs |
| stage-2 loads 300/1.5 um, stage-3 drivers 200/1.5 um | 91.8 dB | 99.3 dB | |
| pair 160/2 um | 94.2 dB | 101.5 dB | loop margin 53 deg at ff_cold, see the pole pair entry |
| stage-3 drivers 230/1.5 um, stage-2 reference 0.24 V, 2.9 pF sense bypass, new compensation | 94.9 dB | 102.1 dB | committed |

Stage 1 now gives 36.6 dB at ff_hot and 40.9 to 43.2 dB elsewhere, stage 2 34.6 to 35.6 dB and stage 3 23.7 to 26.8 dB. The committed sizes are a pfet_01v8_lvt pair of 160/2 um (32 fingers of 5 um, with the DAC replica at 10/2 um), fixed loads of 28/20 um, stage-2 loads of 300/1.5 um on a 380 uA tail and stage-3 drivers of 230/1.5 um. These figures are from the schematic with the commands named in the tables:

| Corner | Gain | First 0 dB crossing | Loop margin, 2 pF and 0.3 pF | Tail | a | c | s2 | vcasn |
|---|---|---|---|---|---|---|---|---|
| tt | 102.7 dB | 53.0 MHz | 71.5 to 78.0 deg | 1.309 V | 0.775 V | 0.449 V | 0.213 V | 1.275 V |
| ss_cold | 105.3 dB | 70.5 MHz | 80.0 to 86.2 deg | 1.495 V | 0.847 V | 0.476 V | 0.220 V | 1.354 V |
| ss_hot | 102.1 dB | 48.8 MHz | 75.5 to 81.2 deg | 1.300 V | 0.805 V | 0.517 V | 0.244 V | 1.352 V |
| ff_cold | 103.1 dB | 61.7 MHz | 67.1 to 74.7 deg | 1.335 V | 0.756 V | 0.377 V | 0.184 V | 1.205 V |
| ff_hot | 94.9 dB | 45.8 MHz | 65.1 to 72.2 deg | 1.140 V | 0.752 V | 0.408 V | 0.240 V | 1.187 V |

The gain comes from `signoff sim signoff/adc_driver.toml openloop --corner NAME` and the margin from the loop testbench run the same way. The crossing corners of the crossings configuration give 94.3 dB (ff_low_hot), 103.7 dB (ss_rc_low) and 96.7 dB (ff_rc_high) with `signoff sim benches/crossings/crossings.toml openloop --corner NAME`. The first 0 dB crossing lies where the well-damped pole pair flattens the response, with the phase at -172 to -185 deg there. The dominant-pole product gm1/Cm1 alone is 21 to 28 MHz over the corners.

## Loop margin lost to the input pair's gate capacitance

With the pair at 256/2 um the differential loop kept only 49 to 54 deg at tt and ss_hot (`signoff sim signoff/adc_driver.toml loop`, schematic), against 70 to 76 deg with 128/1 um and the same compensation. The pair's gate capacitance loads the feedback node, and the Cf of the feedback network (about 0.22 pF) cancels only part of it, so the feedback factor falls ahead of the crossover. Each further 128 um2 of gate cost about 5 deg at a 13 MHz crossover. The pair is now 160/2 um (320 um2 of gate) and the nulling resistors below recover the margin. A Cf matched to the larger gate capacitance would give back a few more degrees.

## Lightly damped pole pair near 70 MHz

Once stage 2 drew 380 uA and the stage-2 loads and stage-3 drivers grew, the open-loop gain ran flat from 35 to 65 MHz before it fell, and the differential loop at ff_cold kept 52 to 61 deg with only 5 to 7 dB of gain margin (`signoff sim signoff/adc_driver.toml loop --corner ff_cold`, schematic). The stage-2 and output pole pair sat near 70 MHz with a damping factor near 0.4. It is set mostly by the capacitance at b (the sense bypass and the stage-3 gates) and at a (the stage-2 gates), and raising gm2 by 30 % moved it by only 10 %. Resistors in series with Cm1 (2.3 kOhm) and Cm2 (1.2 kOhm) now put zeros at 28 and 51 MHz ahead of the pair, and Cm1 and Cm2 went to 2.5 and 2.6 pF. The loop keeps 65 to 86 deg at both loads and 8.3 to 8.8 dB of gain margin at its worst corners (hand runs of the loop testbench with stage 1 extracted), and the open-loop gain falls through 0 dB without rising anywhere. A larger Cm1 resistor or a smaller Cm2 buys a few more degrees but makes the open-loop gain rise again before its crossing (by 0.1 to 3.7 dB in the variants tried).

## Power-up limit cycle with larger stage-2 loads

With the stage-2 loads at 210/1 um on a 380 uA tail, the amplifier powered up at ss_cold into the common-mode limit cycle of the earlier entries (output common mode from 0.51 to 1.63 V), and the function testbench at ss_cold (`signoff sim signoff/adc_driver.toml function --corner ss_cold --samples 0`, schematic) did not finish. A hand run of the loop testbench's deck with its supply ramped in 5 us, closed loop, showed the cycle within 20 us. The 1 pF bypass capacitors had become small against the larger load gates, so the gates lagged b again. Raising the stage-2 reference back to 0.28 V did not help. With 300/1.5 um loads, a 1.9 pF bypass settled with 200/1.5 um stage-3 drivers but not with 230/1.5 um ones. The bypass is now 2.9 pF, the same power-up run settles at all five corners, and the function testbench passes at tt, ss_cold and ff_hot.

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

## Trim DAC reference too slow after power-up

With the function testbench's waits cut from 20 us to 8 us after reset, the pre-trim offset at tt read 1 uV where the settled circuit gives -98 uV. The unit gate node of the trim DAC was still falling 10 us after the supply came up. About 15 pF of unit and reference gates hung on that node, fed by a fifth of the replica's difference current (about 0.6 uA) into ten diode units, so the node slewed for several microseconds and then settled with a time constant near 9 us. `signoff sim signoff/adc_driver.toml dac_startup` (schematic) gave 20.4 to 26.2 us for the DAC current to come within 1 % of its final value, counted from the start of a 2 us supply ramp.

The reference now has forty diode units fed with four fifths of the difference current, which keeps the unit current at gm1 Vx / 800 and cuts the settling to 7.7 to 9.7 us over the five corners. The dac_startup row of the project's own holds it under 12 us, because the function testbench takes the pre-trim offset from 12 us and starts the trim at 14.3 us.

## Divider resistors at a width the kit does not make

The trim DAC's divider used res_high_po at w = 1 um, but the kit makes that resistor only at 0.35, 0.69, 1.41, 2.85 and 5.73 um, and only those widths have their own device in Magic's extraction. Each unit is now 1.41 um wide and 23.02 um long, which gives 5.454 kOhm at tt, the same as the old unit of w = 1 um and l = 16 um. The wider unit has twice the area of the old one, so the divider ratio matches better. The 0.69 um width would have halved the area instead.

## DAC dummy units counted by LVS

In the first extraction of the drawn stage, LVS found one pfet_01v8 more than the schematic. The dummy current sources at the ends of each DAC row had their sources and drains on vdd, but their gates are part of the vbp poly strip that runs across the row. A device is dropped as a dummy only when all its terminals sit on one net, so the 14 dummies stayed in the netlist and merged into one extra device in parallel. Each dummy unit now has its source, drain and middle node tied to vbp by li, so gate, source and drain share one net.

## N-wells of neighbouring blocks too close

The first drawing stacked the blocks 2.5 um apart, counted from the inside of each tap ring instead of its outer edge, so the rings were only 1.3 um apart and the n-wells 0.9 um apart (nwell.2a asks for 1.27 um between wells on different nets, such as the vdd well of the DAC and the common well of the replica pair). The gap is now taken from the ring's outer edge, which leaves 2.1 um between wells.

## Local interconnect gaps at the tap ring corners

Each side of a tap ring had its li pulled back 0.08 um at both ends, so the sides met at the corners with a 0.16 um gap (li.3 asks for 0.17 um, or a merged shape). The same happened where a tap strip between rows stopped short of the ring's li. The ring's li is now drawn as four overlapping sides, and every tap strip's li runs into the ring.

## Diffusion too far from the well and substrate taps

Magic's full rules require every p-diffusion to lie within 15 um of an n-tap contact (LU.3), and every n-diffusion within 15 um of a p-tap contact (LU.2). With taps only on the ring, the 21 um source strips of the DAC units and the middle load rows of stage 1 were out of reach, since each row also carries up to 13 um of buses. A tap strip now runs between each pair of rows and joins the ring on both sides, and each DAC row has one more under its switches. The strips are crossed only by the second-metal risers.

## Power-up limit cycle with starved folding nodes

The first folded-cascode DDA had 10 uA tails and 30 uA folding sources, with pfet_01v8 bias and folding devices. At ss_cold the function testbench did not finish in 15 minutes (`signoff sim signoff/adc_driver.toml function --corner ss_cold --samples 0`). A power-up transient of the driver alone at ss_cold showed why. Near vdd = 1.2 V the stage-3 drivers come on before the sinks can pull, so the output common mode overshoots to 1.2 V. Both pairs then steer their whole 40 uA into one folding node, which the 30 uA source cannot feed, so that node fell to vss and the loop stopped pulling back. The common mode then swung down to 0.55 V, stage 1 starved as in the earlier power-up entries, and the amplifier fell into a 10 MHz differential limit cycle (plus and minus 1.55 V) that stayed at full supply. The pfet_01v8 threshold of about 1.15 V at ss_cold made it worse, because the DDA's PMOS side only woke up above 1.3 V.

Moving the PMOS devices to pfet_01v8_lvt alone did not help. The tails are now 5 uA, so the pairs can steer at most 20 uA into a folding node against its 25 uA source, and the 160 kOhm degeneration keeps the linear range. The power-up at ss_cold is now clean, and the function testbench there ends 0.40 mV off with 104.6 uV of offset after the trim (`signoff sim signoff/adc_driver.toml function --corner ss_cold --samples 0`, schematic).

## Slow operating points in the common-mode error testbench

Every operating point of the whole driver needs dynamic gmin stepping when ngspice runs in the HSPICE-compatible mode that the sign-off tool selects, so each point of a dc sweep costs about a second. The same sweep took as long with the previous DDA. The cmerror testbench therefore uses 27 points and takes about 25 s at tt. Note that nfet_03v3_nvt in the kit's 0.6 to 0.908 um length bin also makes the output loop alone (stage 3 and the DDA on an ideal bias) fail Newton at every point, which L = 0.55 um or nfet_05v0_nvt do not. We kept L = 0.9 um, because the shorter bin has a negative threshold that leaves too little drain voltage at a gate of 1.4 V, and the nfet_05v0_nvt sources sit below 0.1 V at ss_cold for a gate of 0.4 V.

## Output common-mode offset under mismatch

With the kit's mismatch switched on, the output common mode at rest moved by -29 to +68 mV over six seeds at tt, against 1 mV without mismatch (operating points of the cmerror circuit, schematic). The DDA's common-mode transconductance is only about 11 uS, because of the 160 kOhm degeneration, while each folding source carries 25 uA. At seed 4 the two sources differ by 0.8 uA (3 %), and that alone accounts for about 70 mV. The previous DDA moved by up to 25 mV over three of the same seeds.

Folding sources and mirror at L = 4 um, tails at 32/8 um and natives at 20/0.9 um cut the spread to -10 to +23 mV. With those sizes the driver fell back into the 10 MHz differential limit cycle at power-up at ss_cold (plus and minus 1.54 V), so they were not kept and the offset is still open.

## Stage-1 loads at the edge of triode at ff_hot

A later reading of the operating points found the fixed stage-1 loads at ff_hot with 0.408 V across them against a Vdsat of 0.424 V (0.401 against 0.421 V at ff and 1.71 V), while the cascodes above them kept 0.35 V. The loads run near 0.5 V of overdrive at 20 um, so they need more room than the floor gave. The floor resistor of the cascode gate went from 138 to 160 um of 1 um wide res_high_po (now 229.2 um at the kit's 1.41 um width), which lifts c by about 0.07 V. `signoff sim signoff/adc_driver.toml openloop --corner ff_hot` (extracted stage 1) went from 94.9 to 97.2 dB, with the cascodes keeping 0.22 V at ff_hot and 0.29 V at ss_cold, and noise, margins and settling moved by less than 1 %. The bias generator's two 1 um wide resistors moved to the kit's 1.41 um width at the same resistance, as the divider had.

## Drift testbench trim with the search cell off

The first drift testbench held the search line low through its binary search, as the trim span testbench holds it for its fixed codes. Each trial code t was then tested at t itself instead of halfway between t - 1 and t, so the search kept the last code that left the output positive rather than the nearest code. Over 20 mismatch samples at tt (`signoff sim signoff/adc_driver.toml drift --corner tt --samples 20`, extracted stage 1) every offset at 27 C after the trim was positive, from 0.2 to 227.2 uV, with codes 25 to 38. The testbench now holds the search line high through the six trials and low for the offset readings, as the controller does. The same run then gives -101.8 to 109.3 uV at 27 C and codes 26 to 39, the range of codes that the function testbench finds with the controller.

## Bench tables named after a loop variable

The settle testbench first wrote its datasheet table as `wrdata settle_$cload.dat`. ngspice reads `$cload.dat` as one variable name, so it logged "cload.dat: no such variable" and wrote a file named settle_, and signoff voided the run and gave the settling row no value (`signoff sim signoff/adc_driver.toml settle --corner tt --samples 0`). The name is now written `settle_{$cload}.dat`, and the noise sweep reaches the vector of an earlier plot as `{$amp_plot}.amp_nv` for the same reason. The rerun at tt printed the same figures as before the table was added (78.7 and 85.4 ns, extracted stage 1).

## Model stages fitted node by node

The first fit of the model read each stage's output node alone: a test current into the node gave its conductance and capacitance, and the stage's voltage gain gave its transconductance. At tt (`signoff sim signoff/adc_driver.toml model --corner tt`, extracted stage 1) the model's unity-gain bandwidth came out 11.7 % below the transistors' 49.9 MHz. The node capacitances read that way hold each following stage's gate-drain capacitance multiplied by that stage's gain in the uncompensated amplifier (node a read 4.2 pF at 1 MHz and 1.4 pF above 10 MHz), and the fit lost the input pair's feedthrough into stage 1's output and the delays of stages 2 and 3. The testbench now drives each of the three nodes in turn and inverts the whole impedance matrix. Its admittance matrix is constant from 1 kHz to 300 MHz within 1 % and gives the feedback capacitance across each stage, a delay of 0.10 ns for stage 2 and 0.34 ns for stage 3, and 0.31 pF of feedthrough. The model carries all of them and lands within 2.0 % of the transistors at every corner.

## Model THD from noise and a curve outside the loop

The model's THD row ran with the model's input noise on over 4 periods, so each bin was 25 kHz wide, and it applied the output polynomial, fitted as output against stage 1's output in the closed-loop dc sweep, after the state update. That put the curve outside the outer Miller loop, which suppresses it in the circuit. At tt the noise alone gave -90.0 dBc and the curve alone -91.3 dBc, against -112.6 dBc for the model as it now stands. The curve now enters stage 3's transconductance inside the node equations, as gm3 (vb + h2 vb^2 + ... + h7 vb^7), and the tone runs with the noise off. Its nonlinear part enters the output row as a current taken from the state at the start of each 0.5 ns step, far shorter than any pole that matters at 100 kHz. Stage 3 with the output conductance carries most of the static nonlinearity: at 1 V of output, vb is 1.9 % off linear against 0.3 % for stage 2, so a stage-3 curve alone is enough.

A fifth-order fit in vb over +-0.9 or +-1.2 V flipped the sign of h3 from one corner to the next, and sweeps out to +-1.5 V took in the bend at the swing limit at ss_cold and ss_hot. A seventh-order fit over +-1.2 V in 0.2 V steps stays within 5e-5 of the largest current at ss_cold and 4e-4 at ss_hot, and its harmonic error lies more than 20 dB below the curve's own third harmonic.

The thd testbench (`model/thd.py`, bench `thd`) fits the model and runs its tone at 2 Vpp differential and 100 kHz beside a transistor transient of the whole driver at the same tone, with stage 1 extracted. A linear network around an ideal amplifier shares the transient's sources and time steps and gives its floor. At ss_cold (`signoff sim signoff/adc_driver.toml thd --corner ss_cold`) the model gives -89.21 dBc and the transistors -89.22 dBc, harmonic by harmonic within 0.1 dB (third -89.9 against -90.0 dBc, fifth -97.6 against -97.6 dBc), and the floor lies at -183.3 dBc. Reruns by hand at 5 and 2.5 ns steps and with a 5 us settle gave the same -89.22 dBc. At 1 Vpp the same deck gives -111.1 dBc at ss_cold and -113.4 dBc at tt. A first estimate of the transistors' distortion at 1 Vpp had been -98 dBc at ss_cold, which this deck does not reproduce.

## Model's open-loop sweep held off its operating point

The model's open-loop sweep first read 41.6 MHz at tt against 44.9 MHz from the closed form of the same node equations. The mid-code trim step (one unit, -116 uV at tt) sat at the open-loop input with nothing to balance it, so the output drifted into its polynomial during the sweep and the gain fell with each later frequency. The transistor testbench closes its loop at dc through inductors. The model testbench now cancels the trim step at the input, and the sweep agrees with the closed form within 0.1 %.

## Dc sweep points from the transient waveform

The model's dc transfer sweep first used one source for the sweep and for the transient step, written `dc 0 pwl(0 -1 ...)`. Isolated points of the sweep came back with the output of an input of -1 V (0.9948 V at inputs of -0.2 and -0.3 V). Every point of this circuit needs gmin stepping, and the stepped solution starts from the source's waveform at time zero. The step is now a separate series source that is 0 V at dc. Each point still costs about a second, so the sweep uses 13 points within 0.9 V and two points near each end for the output limits.

## Trim bench unstable at a long model step

At a 30 ns model step the trim bench missed 45 checks, with trims ending at codes that had no relation to the offset, while the same bench at 20 ns passed. The bench closes the gain-of-one loop one step late, because the model reads its inputs once a step, and that delay sits inside a loop that crosses over near 25 MHz. A 16-code step of the model alone in that loop still rang 2 us later at 20 ns, and at 30 ns it grew into an oscillation of about 0.75 V peak. The bench now runs at 5 ns, where the same step settles within 0.5 us, well before the strobe 4 us after each code change. These runs used the parameters that `signoff sim signoff/adc_driver.toml model --corner tt` fitted (extracted stage 1), with the bench run alone in vvp.

## Outputs unknown after a reset given at time zero

In the first reset bench, the controller held in reset from time zero kept every output unknown until its first clock edge at 500 ns (35 unknown outputs counted). Its rst_n was given its low level in the declaration, which raises no edge, so the asynchronous reset branch never ran before the clock did. The controller is not at fault. The bench now leaves that rst_n undriven at power-up and pulls it low 1 ns later, as a power-on reset would.

## Per-corner slack missing from the controller flow

The first complete run of `flow/run.sh` stopped in the flow's final report with STA-0562, raised by our hook that writes the worst slack of each corner. The OpenROAD on this machine has no -corner option on report_worst_slack, because its timer now calls corners scenes. The hook now writes `report_checks -path_delay max` and `min` with `-scenes slow` or `fast` and `-format slack_only`, one report for each check and corner, and flow/figures.py takes the least slack over every path group in them.

## Synchroniser inputs left unconstrained

In the routed controller, check_setup listed trim_start, load and code_in without an input delay, and the eight first synchroniser flops behind them as unconstrained endpoints. The set_max_delay bound from an unclocked port had reached only the recovery checks of rst_n. Each asynchronous input now has a zero input delay against the mean clock arrival, so the 5 ns bound applies to its path, and hold stays unchecked. With that, `signoff sim signoff/adc_driver.toml flow --corner tt` (routed layout, the flow's own extraction, slow and fast Liberty with a 5 % derate) reads 0.336 ns of setup slack, 0.198 ns of hold slack and no violation, and check_setup is clean.

## Open-loop gain held above unity by the Cm1 zero

With the 2.3 kOhm Cm1 nulling resistor, its zero sat at 28 MHz, below the non-dominant pole pair near 70 MHz. The open-loop gain then stayed 2.5 to 5 dB above unity from about 14 to 45 MHz, with -159 to -181 deg of phase, so its first 0 dB crossing read 43 to 65 MHz while |A(f)| f on the -20 dB per decade part was 18.5 MHz at ss_hot (`signoff sim signoff/adc_driver.toml openloop`, extracted stage 1). The loop gain sat just under unity near -180 deg over that band, so the closed-loop noise density rose from 36 nV/rtHz at 1 MHz to 56 nV/rtHz at 32 MHz at tt. The openloop testbench now reads the gain-bandwidth from the slope as well, and ugb_mhz is the smaller of the two readings.

The Cm1 resistor is now 0.64 kOhm, which puts its zero near 130 MHz, and the gain falls through 0 dB 5 to 10 % above the slope's reading at every corner. That cost phase margin, which came back from a larger Cf (0.2 to 0.8 pF) once the feedback resistors were 5 kOhm. Cm1 went from 2.5 to 1.9 pF, because the slope's reading at ss_hot needed about 15 % more. The sign-off run now gives 22.1 to 33.8 MHz, with 57.6 deg of differential margin at ff_hot.

## Integrated output noise over its row

The closed-loop driver put 372 uV rms at tt and 405 uV rms at ss_hot on its 2 pF loads from 10 Hz to 1 GHz, against the project's row of 141 uV (outnoise testbench, extracted stage 1). The density was flat at 36 nV/rtHz to 10 MHz, half of it the 10 kOhm resistors, and peaked near 32 MHz (previous note). Every attempt below was run with `signoff sim signoff/adc_driver.toml` at tt unless named otherwise.

| Attempt | Change | Integrated noise at tt | Other figures |
|---|---|---|---|
| 1 | Cm1 zero moved up (0.3 to 0.9 kOhm), Cm2 1.8 to 4 pF, Cm2 resistor 0.3 to 1.2 kOhm, 27 combinations, with 5 kOhm feedback resistors | 236 to 346 uV | slope gain-bandwidth under 20 MHz at ss_hot wherever the noise was lowest |
| 2 | feedback resistors 10 to 5 kOhm, Cf 0.2 to 0.8 pF, on top of the new zeros | 286 to 259 uV | DC gain at ff_hot 97.2 to 92.8 dB |
| 3 | stage-2 tail, and with it stage 3, cut to 66 % and 44 % | 234 to 356 uV | phase margin down to 43 deg, and the lowest figure only where the slope gain-bandwidth fell under 20 MHz at tt |
| 4 | stage-3 sinks at half and a quarter of their gm (L = 2 and 4 um) | 250 and 238 uV | output common-mode error 8.8 and 25 mV (row 10 mV) |
| 5 | stage-1 tail doubled with its loads and the DAC replica | 226 to 244 uV | amplifier noise 13.2 to 10.9 nV/rtHz, DC gain 74 dB, stage 1 out of headroom |

The design that signed off then was attempt 2 with Cm1 at 1.9 pF, at 233.9 uV at ss_cold to 312.3 uV at ff_hot in its clean-clone CI run (`signoff run signoff/adc_driver.toml`, extracted stage 1). The arrayed feedback network and Cf at 1.6 pF later brought it to 201.7 to 281.1 uV. The cause that this note first gave, stage 2 and stage 3 above the crossover, was read from the device sum alone and not from a split by band, and the next note replaces it.

## Integrated output noise by band and by block

The outnoise testbench now splits its figure. It finds the loop's crossover and the frequency where the loop's phase reaches -180 deg from Tian's probe in the same deck, runs .noise with every device's share, and `benches/noise_split.py` integrates each block's share over four bands: below 1 MHz, from there to the crossover, from there to the -180 deg point, and above it. Above that point the loop no longer suppresses anything, and the pole pair lies close to it. The split below is from `signoff sim signoff/adc_driver.toml outnoise --corner tt,ff_hot` with stage 1 extracted, in uV rms.

| tt, 239.4 uV | below 1 MHz | 1 MHz to 13.4 MHz | 13.4 to 44.9 MHz | above 44.9 MHz | whole band |
|---|---|---|---|---|---|
| stage 1 | 25.8 | 84.0 | 97.1 | 40.3 | 137.0 |
| stage 2 | 0.5 | 24.0 | 82.4 | 57.7 | 103.4 |
| stage-3 sinks | 0.8 | 23.9 | 80.0 | 71.9 | 110.2 |
| stage-3 drivers | 0.3 | 11.9 | 42.3 | 39.0 | 58.7 |
| nulling resistors | 0.4 | 17.3 | 59.1 | 42.2 | 74.6 |
| feedback resistors | 18.1 | 58.9 | 49.6 | 15.5 | 80.6 |
| DDA | 0.0 | 0.3 | 3.5 | 12.0 | 12.5 |
| the rest (stage-1 common-mode OTA, bias, comparator, sources) | 1.3 | 5.0 | 6.5 | 2.5 | 8.6 |
| all | 31.6 | 110.2 | 174.4 | 117.5 | 239.4 |

| ff_hot, 281.1 uV | below 1 MHz | 1 MHz to 13.1 MHz | 13.1 to 35.8 MHz | above 35.8 MHz | whole band |
|---|---|---|---|---|---|
| stage 1 | 29.3 | 100.4 | 120.2 | 52.5 | 167.8 |
| stage 2 | 0.6 | 29.5 | 93.0 | 68.8 | 119.4 |
| stage-3 sinks | 0.9 | 29.5 | 93.6 | 87.5 | 131.4 |
| stage-3 drivers | 0.3 | 14.8 | 49.2 | 46.9 | 69.5 |
| nulling resistors | 0.4 | 18.3 | 57.8 | 45.7 | 75.9 |
| feedback resistors | 18.6 | 63.3 | 60.5 | 21.6 | 92.1 |
| DDA | 0.0 | 0.3 | 3.5 | 14.0 | 14.4 |
| the rest | 1.4 | 5.6 | 7.6 | 3.2 | 10.0 |
| all | 34.8 | 128.1 | 203.4 | 141.8 | 281.1 |

Most of the power lies between the crossover and the -180 deg point, and stage 1 is the largest single share in every band up to it. Below the crossover the output density is flat at 25.8 nV/rtHz from stage 1 and 18.1 nV/rtHz from the network at tt (29.3 and 18.6 at ff_hot).

We wrote the budget from these figures before any change. The row allows 141 uV, or 19 900 uV^2. If the loop fell at a clean single pole through its crossover, the noise bandwidth of the in-band density would be pi/2 times the crossover. Stage 1 and the network alone would then give 144.5 uV at tt (118.3 and 83.1 uV) and 157.4 uV at ff_hot, with every other block noiseless. Their share falls only with a lower crossover or lower densities:

- The crossover sits at 0.50 to 0.53 times the gain-bandwidth over the corners. At ss_hot, where the gain-bandwidth row binds (21.8 MHz against 20 MHz), the lowest crossover that the row allows is about 10.4 MHz. There, stage 1 and the network still give 144 uV, with nothing left for stage 2, stage 3 and the nulling resistors, which give 179 uV at tt today.
- Stage 1's integrated share goes as kT/Cm1, because its density squared goes as 1/gm1 and the bandwidth as gm1/Cm1. Halving its power needs Cm1 and gm1 both doubled, and doubling the tail current already ran stage 1 out of headroom (attempt 5, 74 dB of DC gain).
- The network's density goes as the square root of its resistance, and 5 kOhm already draws 30 uA a side from the output stage.
- With the sinks noiseless, the figure at tt would still be 212.6 uV. Degenerating them as far as the 0.4 V output end allows repeats attempt 4 (238 uV at tt).

So no budget closes within the gain-bandwidth row, the phase margins, the power at tt and stage 1's headroom, and no further attempt was made. The row stands in the pending list with this reason and its best figure, 201.7 uV at ss_cold to 281.1 uV at ff_hot. Meeting it would take a loop whose gain-bandwidth holds within a few percent of 20 MHz over the corners, a first stage with about twice today's current and Cm1, and an output stage whose noise above the crossover is several times lower than that of a class-A stage.

## Decision noise through the comparator's bandwidth

The first preamplifier's pole sat near 13 MHz and the second stage's near 50 MHz, so the latch took in the driver's wideband output noise: 88 to 119 uV rms referred to the amplifier input (decision testbench, extracted stage 1), against a trim step of 220 to 238 uV. Two crossed 0.34 pF MIM capacitors across the first preamplifier's outputs moved its pole to 0.65 to 1.03 MHz. That cut the estimate to 22 to 28 uV rms, with auto-zero still settled and every 50 uV decision still right at 1 MHz.

## Comparator noise counted once in the decision noise

The decision testbench integrated the noise at the latch input once, in the sample phase, and its comment put the comparator's own share at about 2 uV. The stage-2 clamps release at sample and the latch fires at strobe one cycle later, so the preamplifiers' and input switches' noise, through a pole of 160 to 245 ns, is sampled twice and the two samples are uncorrelated. The per-device split of the same .noise run gives that share as 13.8 uV at tt and 15.7 uV at ff_hot referred to the input, about 38 % of the power at tt, with the first preamplifier the largest part. `benches/decision_share.py` now adds it a second time in power, and the figure rose from 19.8 to 25.9 uV to 22.7 to 31.4 uV over the corners (`signoff sim signoff/adc_driver.toml decision`, stage 1 extracted), within the row's 55 uV.

## Full-scale testbenches half a percent short

The cmerror, cmoffset and acquire testbenches drove their sources at 1.005 times the wanted output, which made up for the 50 Ohm source in series with a 10 kOhm Rin. With the 5 kOhm network the loss is 1 %, so the outputs reached only about +-0.995 V. The sources now swing 1.01 times the output, and the acquire testbench's settled levels read +0.9997 and -1.0002 V at tt. The output common-mode error at tt moved from 0.99 to 1.00 mV.

## Comparator testbench blind to hysteresis

The comparator testbench put small steps only after large steps of the opposite sign, where the part of the large step that has not yet decayed helps the decision. A comparator that had not recovered still passed. At 2.5 MHz the new same-sign cases (+10 mV then +50 uV, -10 mV then -50 uV) fail at ss_hot while the old ones pass, so the sequence now holds both.

## Trim clock set by recovery, not by sample settling

The stage-2 clamps release when sample rises, so whatever is still decaying at the first preamplifier's output from the previous decision lands on the latch. It has the three cycles of az, az and gap to decay, and recovery from a 10 mV decision is about 25 % slower than the small-signal pole at ss_hot (310 ns against 246 ns). Allowing 10 uV, a fifth of the smallest decision, after a 10 mV decision needs a cycle of at least 2.3 time constants, so the clock may reach 1.4 MHz and not the 2.5 MHz that the pole alone suggested. The comparator testbench passes at every corner at 1.4 MHz (`signoff sim benches/crossings/crossings.toml comparator --corner C --samples 0 --at tclk=714n`) and misses 2 of 10 decisions at ss_hot at 2.5 MHz.

## Output common-mode offset under mismatch, measured by device

Over 20 samples at ss_cold the output common mode reached 70 mV against the project's row of 10 mV. The sensitivity of the output common mode to each device's threshold (a 1 mV source in series with its gate) times the kit's sigma gave 38.8 mV rms at rest, of which the folding sources made 36.8 mV and the mirror 9.8 mV (hand decks of the cmoffset circuit, schematic DDA). Each folding source carried 25 uA against a transconductance of about 11 uS per folding node, so 1 % between the two sources was already 20 mV.

The first rework put every current source that the offset sees at long L on a res_high_po resistor that sets most of its current, cut the folding current to 12.5 uA (10 uA for the pairs and 2.5 uA for the cascodes) and kept the folding nodes from starving with two diodes between them instead of surplus current. Three things failed on the way:

- With a 37 kOhm cascode-gate drop the folding nodes sat 0.44 V below vdd at ss_hot, and a native with its gate at 1.4 V kept only 0.04 V of drain voltage. The drop went to 27 kOhm.
- The budget first took the natives' threshold sigma as the kit's 6 mV um, but the kit multiplies it by 1.37 for this device. The first 20 samples gave 8.9 mV against a predicted 2 mV rms, and the natives went from 20/0.9 to 80/0.9 um.
- A 4/8 um mirror on 80 kOhm put the mirror pole near 2 MHz, and the common-mode kick of the settle testbench took 242 ns at ff_hot. The mirror went back to L = 2 um.

That design met the row with 9.57 mV at ss_hot (`signoff sim signoff/adc_driver.toml cmoffset --samples 20`, extracted stage 1), which left no margin.

Doubling the pairs' transconductance (10 uA tails on 75 kOhm) and the natives' area then moved the worst sample only from 9.57 to 8.73 mV. A degenerated source's share of the offset goes as its threshold mismatch over its resistor drop, times the pairs' current over their transconductance. That last ratio is the pairs' linear range, which the swing fixes, so only area and resistor drop can reduce it. We then split each sample's offset by type, setting one of the kit's mismatch parameters to zero inside the DDA alone, which keeps every random draw in place. The PMOS, NMOS, native and resistor shares were each about 1 to 2 mV rms. The scatter at the ends of the swing came from the 0.35 um wide resistors between the split tails, whose heads alone have about 10 % sigma and set the two pairs' gains apart. Those resistors are now 1.41 um wide.

Raising the folding nodes by 40 mV (a 20 kOhm cascode-gate drop) halved the systematic rise at the ends of the swing at ss_hot, but the sources lost output resistance and the cascodes' mismatch reached the output, so the PMOS share rose to 2.0 mV rms and the worst sample to 8.2 mV. The cascodes are now 32/4 um, the mirror 16/2 um on a 0.3 V drop, and the cascode-gate drop 23 kOhm. Over 20 samples at each corner the worst is 5.93 mV (ss_hot), with a sigma at rest of 1.43 to 1.64 mV (hand runs of the cmoffset circuit printing each operating point, extracted stage 1).

## Common-mode ringing after a sampling capacitor

With the DDA's transconductance doubled, the output loop crossed over higher and rang at about 5 MHz after a sampling capacitor reset to 0 V pulled the outputs down. The acquire testbench took 248 ns at ss_hot against its row of 250 ns, where the previous DDA took 124 ns (`signoff sim signoff/adc_driver.toml acquire`, extracted stage 1). A mirror bypassed by 2 pF or a smaller mirror gave 220 ns. The Miller capacitors from each output to the sink gates went from 0.24 pF to about 1 pF, which gave 88 ns at ss_hot and 82 ns at worst over the corners, and the common-mode margin rose to at least 85 deg. They load each output by about 1 pF in differential mode, which cost 2.8 deg of pm_dm at ff_hot.

## Gain error of the feedback ratio

The settled output error over 20 samples at ss_cold reached 4.76 mV against 1 mV, because each 1.41 by 20.5 um res_high_po resistor has about 0.38 % sigma in its body and 5 % in its head. Each resistor became 36 such units, 6 groups in series of 6 in parallel. With Cf left at 0.8 pF, pm_dm at ff_hot fell from 57.6 to 55.0 deg, because the arrays put about 0.12 pF more on each summing node. A sweep of Cf at ff_hot gave 56.2 deg at 0.98 pF, 59.7 deg at 1.59 pF and 61.2 deg at 1.95 pF, where settling at ss_hot slowed from 113 to 132 ns, so Cf is now 1.6 pF. Over 20 samples at each corner the error was 0.79 to 0.83 mV, and the pre-trim sigma fell from 1.12 to 0.84 mV (`signoff sim signoff/adc_driver.toml function --samples 20`, extracted stage 1). An 8 by 8 array gave 0.58 mV at ss_cold but needs 1.8 times the area.

The 144 units brought 164 internal nodes, and a function run took 53 s of CPU instead of 38 s, about 26 core-minutes more in CI. The arrays are now 3 by 3 units of 2.85 by 42.63 um, 5 % more area with a quarter of the units. The wider units' heads match better, and the arrays bring 44 internal nodes.

## Differential burst during a slow supply ramp

On a 75 us supply ramp at ss_cold, with vcm ramped alongside and the inputs at 0.6 V, the outputs swing about +-1 V differential between 55 and 65 us, while vdd passes from about 1.25 to 1.48 V, and settle before the supply reaches 1.71 V (a hand deck of the driver run through `signoff sim` at every corner, extracted stage 1). The same deck showed the burst with the previous DDA and with the first rework of it, and on this design no other sign-off corner shows it. It lies below the specification's supply range and dies out there, so the powerup testbench (50 us ramp) judges only the settled end, and the cause is not mended. A system that samples during its own supply ramp must wait for the supply.
