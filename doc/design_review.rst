adc_driver design review
========================

The plan was reviewed before any circuit existed, and again later from the plan and the specification alone.
The first landing was then read as a whole (C1 to C4), and the changes that mended it were read once more by a
reviewer who had no part in them (D1 to D6). The signed-off landing was read again as an SoC integrator with a
12-bit SAR would read it (E1 to E11), and the fixes proposed there were checked by hand before any was built
(P1 to P5). The drafted repairs of E1 to E5 were read once more before they were built (Q1 to Q5), and the
landing of the noise row was read against its own figures (N1 to N3). The floorplan of the macro was reviewed
before any of it was drawn (L1 to L5). The rows of
these reviews that are not here yet stand open for later work. Each fault below was shown with a failing case. The last column
names the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The search cell sat on the side of a set bit, so trial code t was tested halfway to t + 1 and the search
       ended up to 1.5 LSB away. An offset of 402 uV ended at code 32 with 299 uV left.
     - high
     - The search cell feeds side 2 during the search, so trial t is tested halfway between t - 1 and t.
     - Icarus test ``tests/trim_ctrl_tb.sv`` (offset swept in 0.05 LSB steps of both signs, final code must be the
       nearest); the logic bench's 44 trims around the fitted model (logic_bench row); the function bench's offset
       row.
   * - R2
     - With the amplifier inputs shorted for the trim, the offset from resistor ratio mismatch across the 0.15 V
       between source and amplifier common modes was never seen, leaving about 0.4 mV rms.
     - high
     - The trim runs in the normal closed loop with the driver inputs held at 0.6 V. The comparator has two
       offset-stored preamplifiers.
     - function bench, offset row over 20 mismatch samples at every corner.
   * - R3
     - A 40 uA second stage left the RNMC pole pair undamped, in the right half plane at the typical corner.
     - high
     - Stage 2 runs at 150 uA a side (gm2 near 2 mS) and Cm2 is set with the loop's phase margin.
     - loop bench (pm_deg) at every corner, settle bench.
   * - R4
     - A pseudo-differential second stage made a -> b -> out non-inverting for common mode, and Cm1 closed it
       as positive feedback with a real pole at 25 to 65 MHz.
     - high
     - Stage 2 is a source-coupled pair on a tail. Stage 1 has its own common-mode loop on the stage-2 common
       source, and stage 2 a resistive sense on its loads.
     - cmloop bench (pm_deg of each common-mode loop), common-mode kick in the settle bench.
   * - R5
     - The trim span followed the poly resistor corner and fell to 5.3 mV at ff_cold.
     - high
     - The DAC reference is a 1/16 replica of the input pair driven by a fixed fraction of vcm, so the span is a
       resistor ratio times vcm.
     - trimspan bench at every corner, offset row.
   * - R6
     - The noise budget left out the flicker noise of the NMOS loads, 13.6 nV/rtHz at ss_hot for L = 2 um.
     - high
     - The loads are 10 um long with a large overdrive, and the common-mode part of each load is a small
       separate device.
     - noise bench (amp_nv) at every corner.
   * - R7
     - The tail had 0.19 V at ss_cold, not 0.33 V.
     - medium
     - The pair's well is tied to the tail node, and the tail is one long device sized for a small Vdsat.
     - every row at ss_cold, and the crossing runs outside CI.
   * - R8
     - The sign of the gain depended on which summing node vinp reached.
     - low
     - The Rin from vinp joins inn, where voutp returns.
     - function bench (error_mv).
   * - S1
     - When the SAR opens its sampling switches the load falls from 2 pF to about 0.3 pF, which by the damping
       rule could put the closed-loop pole pair in the right half plane.
     - high
     - Checked by simulation rather than by the rule: the loop keeps its margin at 0.3 pF (see the loop figures).
     - loop, cmloop and settle benches each run at 2 pF and at 0.3 pF, printing both under the same rows.
   * - S2
     - The stage-2 load loop was called passive, so no bench printed its phase margin. With 500 kOhm and
       100 fF gates its margin could be far below 45 degrees.
     - high
     - Each sense resistor is bypassed by a MIM capacitor that sets the lead and keeps the loads diodes at high
       frequency, and the loop is opened at its own pins. The capacitor was 1 pF and is 2.9 pF since the
       stage-2 loads grew for C1.
     - cmloop bench prints pm_deg for the stage-2 loop as well as the two active loops, at 2 pF and at 0.3 pF.
   * - S3
     - Restoring a stored code had no defined timing, so a load pulse with the clock stopped or a single 20 ns
       bus cycle would leave the code at mid-code.
     - high
     - load is a synchronised level: code_in held stable, load high for at least 3 cycles of a running clk.
       load is ignored while busy. This is written in the controller and the datasheet.
     - Icarus test ``tests/trim_ctrl_tb.sv`` (restore after reset, load while busy) and the d_cosim deck.
   * - C1
     - The input pair ran out of drain voltage at ff_hot. Stage 1 gave 26.4 dB there against 33.6 dB at tt, and
       the open-loop gain fell to 81.7 dB. The level of a is the stage-2 common source plus the stage-2 Vgs, so
       the spare voltage on the load cascodes could not reach the pair.
     - high
     - The stage-2 common-source reference went from 0.28 to 0.24 V, the pair to 160/2 um and the fixed loads
       to 28/20 um. Longer stage-2 loads and stage-3 drivers, a 380 uA stage-2 tail and nulling resistors with
       Cm1 and Cm2 keep the loop damped, and the cascode floor rose so that the loads stay saturated at ff_hot (D3).
       The gain is 97.2 dB at ff_hot and 101 to 105 dB elsewhere.
     - openloop bench (gain_db) at every corner with the drawn first stage, and at the crossings
       (``make crossings``).
   * - C2
     - The output common-mode loop had about 11 dB of gain, so the output common mode sat up to 50 mV below vcm
       and rose by tens of mV, over 100 mV at ss_cold, with a 1 V differential output.
     - high
     - The DDA became a folded cascode with native (nfet_03v3_nvt) pairs on split, degenerated tails, whose
       mirror output drives the sink gates directly, with 0.24 pF from each output to the sink gates as its
       compensation. Its loop gain is 49 to 52 dB at dc, and the error is 0.70 to 2.55 mV over the corners.
     - cmerror bench, a row of the project's own (at most 10 mV from -1 V to +1 V differential output with vcm
       at 0.85, 0.90 and 0.95 V) at every corner, cmloop bench for the loop margins.
   * - C3
     - ``make`` only built the controller, because the controller's rules were included above ``all`` and their
       first target became the default goal.
     - medium
     - The controller's rules are included after ``all``, so ``make`` builds the controller and the drawn first
       stage and runs the function bench at typical.
     - ``make`` on a clean clone.
   * - C4
     - CI took 24.8 and 10.6 minutes on 8 cores with half the specification built, the second with 82 core-minutes,
       almost all in the 105 function runs.
     - medium
     - The function bench waits 12 us instead of 20 us before the pre-trim offset, which needed the faster trim
       DAC reference, and its transient runs on KLU. A trim decision takes 5 clk cycles instead of 8, which
       shortens the transient from 77 to 59 us. The crossing runs are a make target with their results in the
       crossings record, and the common-mode row over mismatch takes three operating points a sample (Q2).
     - ``.ci/run`` on a clean clone with every part built (the drawn first stage with its DRC, LVS and
       extraction, the model at every corner, the drift testbench, the controller's testbench and flow, all
       four planted faults, and the mismatch, acquisition and power-up rows): 26.3 minutes on 8 cores and
       178.3 core-minutes of CPU.
   * - D1
     - The output common mode moves with mismatch. Over 20 samples at ss_cold the error reaches 70 mV against
       the 10 mV row (1.7 mV without mismatch), because the DDA's folding sources carry 25 uA against about
       11 uS of common-mode transconductance.
     - medium
     - Mended with E1, which keeps the differential-difference amplifier. Larger folding sources alone had
       brought back the power-up limit cycle at ss_cold.
     - project row output_common_mode_mismatch over 20 samples at every corner (E1).
   * - D2
     - The settled output error over mismatch reaches 3.7 mV against 1 mV. It is the gain error of the
       10 kOhm res_high_po ratio, about 0.27 % sigma for each resistor, which the offset trim cannot remove.
       At ss_rc_low about 0.5 mV of the nominal 0.76 mV error is the ideal's fixed 10 kOhm against the
       low resistor corner.
     - medium
     - Mended with E2, about 38 times the resistor area in square arrays.
     - project row function_mismatch over 20 samples at every corner (E2).
   * - D3
     - The stage-1 fixed loads had 0.408 V against a Vdsat of 0.424 V at ff_hot, while the cascodes kept
       0.35 V.
     - low
     - The cascode floor resistor grew by about 16 %. The gain at ff_hot rose from 94.9 to 97.2 dB.
     - openloop bench at every corner and at the crossings.
   * - D4
     - The stage-1 common-mode OTA's PMOS pair runs in triode at the fast corners (0.19 V against a Vdsat of
       0.30 V at ff_hot), so the loop has 31 dB there against 41 dB at ss_cold, and s2 misses its reference by
       up to 43 mV.
     - low
     - Not changed. No row fails, and the loop keeps 88 deg of margin at ff_hot.
     - cmloop bench (pm_deg and loop_gain_db) at every corner and at the crossings.
   * - D5
     - With stage 1 drawn, the nets between it and the rest of the amplifier (a1, a2 and the nulling resistor
       nodes) carried no estimated wire load.
     - low
     - ip/amp.spice gives a1 and a2 15 fF each and the four nulling nodes 5 fF each.
     - every amplifier testbench.
   * - D6
     - The design notes gave the differential loop about 10 dB of gain margin, where it has 8.3 to 8.8 dB at
       ss_rc_low, ss_cold, ff_hot and ff_low_hot.
     - low
     - The design notes give the measured figure. Gain margin is not a row of the specification.
     - loop bench (phase margin row).
   * - E1
     - The output common mode moved about 43 mV rms with mismatch, 70 mV at worst of 20 samples at ss_cold. The
       folding sources made 88 % of the variance, carrying 25 uA against about 11 uS of common-mode
       transconductance.
     - high
     - Every current source of the DDA sits at long L on a res_high_po resistor that sets most of its current, the
       folding current is cut to what the pairs take plus 5 uA, two diodes between the folding nodes replace the
       surplus that kept them from starving, the pairs run twice the transconductance on wide degeneration
       resistors, and the natives are 160/0.9 um (design notes, "Output common-mode offset under mismatch,
       measured by device").
     - cmoffset testbench, project row output_common_mode_mismatch (at most 10 mV, 20 samples at every corner);
       cmerror, cmloop and powerup testbenches at every corner.
   * - E2
     - The gain error of the res_high_po ratio gave 3.7 mV (10 kOhm) and then 4.76 mV (5 kOhm) of settled output
       error over 20 samples at ss_cold, against 1 mV.
     - medium
     - Each Rin and Rf is a square array of nine 2.85 by 42.63 um units, about 38 times the area of the single
       resistor, for one common-centroid array of both halves. Cf went from 0.8 to 1.6 pF to hold pm_dm at
       ff_hot.
     - project row function_mismatch (function.error_mv over 20 samples at every corner); loop testbench at
       every corner.
   * - E3
     - The function testbench took its ideal gain as -10 kOhm / (10 kOhm + 50 Ohm) at every corner, while R is
       about 14 % off at the resistor corners, so up to 0.40 mV of the 1 mV row was the testbench's own error.
     - medium
     - The testbench reads R at the corner from a replica res_high_po of the feedback network's size at its working
       voltage, and compares against -R / (R + 50 Ohm).
     - ``tests/cases/measure_function.sp`` (a 4.3 kOhm replica, where the nominal formula would be 3.3 mV off) and
       ``measure_void_function_replica.sp`` (no replica, must fail); the function rows at every corner.
   * - E4
     - The model's THD was mostly its noise, on over 4 periods (25 kHz bins), and an output curve applied outside
       the outer Miller loop: -89 to -81 dBc against about -110 dBc for a transistor transient at tt.
     - high
     - The tone runs with the noise off, and the curve enters stage 3's transconductance inside the node equations
       (a seventh-order curve in vb from the closed-loop dc sweep). The model now gives -134.6 to -108.3 dBc at
       1 Vpp.
     - project row thd_agreement (the thd testbench at ss_cold, 2 Vpp, model against a transistor transient of the
       whole driver, at most 6 dB apart): under 0.01 dB; ``tests/run_model_tests.py`` (a known cubic inside the model's
       loop against its predicted third harmonic, the curve fit, and missing or garbled records).
   * - E5
     - The SAR's load was a static 2 pF. A 2 pF capacitor reset to 0 V and switched onto each output pulls the
       output common mode about 0.5 V down, past the DDA's linear range.
     - medium
     - An acquisition testbench on kit transmission gates driven through kit inverters, at +1 V and -1 V
       differential. With the DDA's doubled transconductance the output loop rang after each acquisition, and
       its Miller capacitors went from 0.24 pF to about 1 pF.
     - acquire testbench, project row output_acquisition (within 0.24 mV of the final value in at most 250 ns,
       every corner), with the lowest output common mode reported;
       ``tests/cases/measure_acquisition.sp`` and its void cases.
   * - E9
     - The driver put 362 uV rms at tt and 396 uV rms at ss_hot of noise on the SAR's 2 pF loads (10 Hz to
       100 MHz), 2.5 times the 141 uV of 12-bit quantization noise over +-1 V.
     - high
     - Partly mended. The gain shelf is gone (E10), the feedback resistors are 5 kOhm arrays with Cf at 1.6 pF,
       and the noise fell to 201.7 to 281.1 uV rms from 10 Hz to 1 GHz. The measured split and the budget (N1,
       Q1) show that no design within the gain-bandwidth row and stage 1's headroom reaches 141 uV (design notes,
       "Integrated output noise by band and by block"). Listed in the pending list with its best figure.
     - outnoise testbench with its split, project row output_noise (at most 141 uV rms) at every corner.
   * - E10
     - ugb_mhz read the first 0 dB crossing of an open-loop gain that stayed 2.5 to 5 dB above unity from 14 to
       45 MHz behind the Cm1 zero at 28 MHz. Read from the slope, ss_hot had 18.5 MHz.
     - high
     - ugb_mhz is the smaller of the first crossing and the least |A(f)| f from 1 MHz up to it, and both are
       printed. The Cm1 zero moved to about 130 MHz and Cm1 went from 2.5 to 1.9 pF, giving 22.1 to 33.8 MHz with
       the first crossing 5 to 10 % above it.
     - openloop testbench (ugb row) at every corner; ``tests/cases/measure_open_loop_shelf.sp`` and
       ``measure_open_loop_second_pole.sp`` (each reading the smaller of the two).
   * - E11
     - The trim decided with 88 to 118 uV rms of noise referred to the input, against a trim step of 220 to
       238 uV, mostly the driver's wideband noise through the comparator's 10 to 15 MHz bandwidth.
     - high
     - Two crossed 0.34 pF capacitors across the first preamplifier's outputs put its pole at 0.65 to 1.03 MHz.
       The estimate is now 22.7 to 31.4 uV rms, with the comparator's own share counted twice (N2). The
       narrower band limits the trim clock to 1.4 MHz, and a decision takes 5 cycles.
     - decision testbench (an estimate from .noise, and says so), project row decision_noise (at most
       55 uV rms) at every corner; the comparator testbench at every corner at 1 MHz and, outside CI, at 1.4 MHz.
   * - P1
     - The integrated noise row and the gain-bandwidth row pull against each other: at 20 to 40 MHz of
       gain-bandwidth, 141 uV allows only 25 to 31 nV/rtHz at the output, flat to the crossing.
     - high
     - The loop's shape came first, then 5 kOhm feedback resistors. The gain-bandwidth is held to 22.1 to
       33.8 MHz, and the noise row stays open (E9).
     - outnoise and openloop testbenches at every corner, power at tt.
   * - P2
     - Longer DDA sources alone would give about 11 mV rms, while the worst of 20 samples needs about 4.5 mV rms,
       and the folding nodes have only about 0.25 V to vdd at ss_cold.
     - high
     - A budget over every source and pair of the DDA, measured by device and by type of device in each sample,
       with area and resistor drop where the headroom allows (E1). The sigma at rest is 1.4 to 1.6 mV.
     - cmoffset testbench over 20 samples at every corner; powerup testbench on a 50 us supply ramp at every
       corner.
   * - P3
     - A vote of strobes would need 6 to 8 strobes a decision and multiply the function testbench's trim time.
     - high
     - The bandwidth route was taken (E11). The trim clock limit is in the datasheet's operating range, and the
       function testbench runs at 1 MHz.
     - decision testbench at every corner; the function testbench at the stated clock.
   * - P4
     - At tt and 1 Vpp the transistors' THD would sit near what the transient's time step and window resolve, so
       the model and the transistors could agree or differ by chance.
     - medium
     - The comparison runs at ss_cold and 2 Vpp differential, where the distortion is -89 dBc, and a linear network
       on the same sources and time steps in the same transient gives the floor.
     - project row thd_floor (floor at least 20 dB below the transistors' THD): 94.1 dB.
   * - P5
     - A larger gm1 with the trim DAC's replica unchanged would shrink the trim span below +-6 mV.
     - medium
     - Stage 1 kept its current and sizes, so the replica and the drawing did not change. The redraw in the
       literal style waits for the drawing step.
     - trimspan testbench at every corner (6.92 mV at least), ``signoff run signoff/stage1.toml``.
   * - Q2
     - The common-mode sweep of 27 operating points over 20 samples at every corner would cost about 42
       core-minutes of CI.
     - medium
     - The cmoffset testbench takes three operating points (at rest and at both ends of the swing, vcm 0.9 V) over
       the samples, and the nominal row keeps the full sweep.
     - the CI time and CPU in the README, with each new testbench's CPU.
   * - Q3
     - The acquisition testbench would have landed after the circuit that it tests, and at 0 V differential it
       passes without the output moving.
     - medium
     - The testbench came with the DDA's rework and runs at +1 V and -1 V differential. Its measurement voids a
       run that does not reach full scale of both signs.
     - acquire testbench at every corner, ``tests/cases/measure_void_acquisition_zero.sp``.
   * - Q4
     - The array that meets 1 mV adds about 0.2 pF to each resistor, which would cost 2.5 to 3 deg of pm_dm at
       ff_hot, where 2.6 deg were left.
     - medium
     - Cf went from 0.8 to 1.6 pF with the arrays.
     - loop testbench at every corner, function_mismatch row.
   * - Q1
     - The noise attempt aimed at places that cannot close the row: with a clean single-pole fall at the 13 MHz
       crossover, stage 1 and the feedback network alone give about 136 uV at tt.
     - high
     - The budget was written by band at tt and ff_hot from the measured split before any change. Through a clean
       single-pole fall, stage 1 and the network give 144.5 uV at tt and 157.4 uV at ff_hot, and 144 uV at
       ss_hot at the lowest crossover that the gain-bandwidth row allows. No budget closes, so no attempt was
       made, and that analysis is the pending reason.
     - outnoise testbench with its split at every corner; the split at tt and ff_hot in the design notes.
   * - Q5
     - Degenerating the stage-3 sinks for a quarter of their noise power needs 0.21 to 0.39 V across the resistor
       at ss_cold, which the 0.4 V output end does not have.
     - medium
     - Not built. The split shows that with the sinks noiseless the figure at tt would still be 212.6 uV, so the
       repeat of attempt 4 cannot close the row.
     - outnoise testbench with its split (sinks_uv).
   * - N1
     - The pending row and the notes put the miss on stage 2 and stage 3 above the crossover and on stage 1's
       band below it, while a split by band at tt gives 213 uV from 13 to 70 MHz and stage 1 as the largest
       share.
     - high
     - The outnoise testbench finds the loop's crossover and -180 deg point from Tian's probe in the same deck
       and splits the integrated noise over four bands and eight groups of devices. At tt, 174 uV of the 239 uV
       lies between the crossover and the -180 deg point, and stage 1 gives 137 uV. The pending row and the
       notes state that split and the budget of Q1.
     - outnoise testbench at every corner (``benches/noise_split.py``, which fails if the devices' shares miss
       the total or the integral misses ngspice's own); ``tests/run_noise_split.py`` (flat shares and a circuit
       with known shares and band edges, and eleven missing or garbled inputs).
   * - N2
     - The decision testbench counted the comparator's own noise once, while it is sampled at sample and again
       at strobe, uncorrelated. Its share is 13.8 uV at tt and 15.7 uV at ff_hot.
     - medium
     - The comparator's share, from the per-device split of the same .noise run, is added a second time in
       power. The figure is 22.7 to 31.4 uV, within 55 uV, and the trim yield stays at 100.000 % of 200 000
       parts at every corner.
     - decision testbench at every corner (``benches/decision_share.py``); ``tests/run_noise_split.py`` (a
       circuit whose comparator carries a quarter of the power, and four missing or garbled inputs).
   * - N3
     - The stage-3 sinks' comment said that 15 uA leaves through the feedback network.
     - low
     - The comment gives 120 uA in each sink, the drivers' 150 uA less about 30 uA through the 5 kOhm network,
       as the operating point at tt reads.
     - none beyond reading.
   * - O1
     - A swing of +-1.4 V settled 8.19 mV off at ff, 1.71 V, 85 C, and vcm 0.75 V gave 89.92 dB gain at
       ff_hot.
     - medium
     - Swing +-1.2 V, vcm from 0.8 V.
     - make range (swing_low_supply, vcm_gain, vcm_low_supply)

These rows are open, because they belong to the drawing of the signal path and to the macro after it:

- E6, the DAC's bits spread unevenly over its three rows, and E7, the placer and channel router in the stage-1
  script, wait for stage 1's redraw in the literal style with the rest of the signal path.
- E8, the drawn block that cannot be placed as a macro, waits for the assembled macro. Until then the datasheet
  gives the two views that exist and their wiring.
- L1 to L5, the output return's resistance, the supply straps, the compensation block's pins, stage 2's bias
  ports and the code lines' buffers, belong to the floorplan of the macro, which is not drawn yet.
