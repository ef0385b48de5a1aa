Design review
=============

The plan was worked through by hand before any circuit was drawn, looking for cases that break
it: headroom, range, stability and start-up at the worst corner with real loads, and the CPU
time of the longest bench. The findings below were checked with single-device runs before the
plan was fixed. A second reading of the plan and the specification added case S1. After the
first circuit, runs of the landed benches found F1 to F4, and a reading of the plan for the
fifth corner and the drawn core found D1 to D5. A reading of the plan for the bias trim
found T1 to T4, and the trim's own runs found T5 and T6. The bias trim was then replaced by a
trim of R_F, whose plan was read the same way and gave U1 to U5. Drawing the buffer and
the detector, and the runs at the mixed corners before it, found V1 to V8. The power-down's
own runs found W1 to W5. Each row names the run or test that now covers the case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The native follower at L 0.5 um has a negative V_T, sits in triode at 10 mA, and gives
       only 17 to 19 dB of supply rejection at ss, 85 C, 100 MHz.
     - Serious
     - L 0.6 um (W 2 mm) and 11 pF on the filter node. The follower drops 0.37 V at tt and
       at ss, -40 C in the op bench, more than the plan's 0.29 V, and stays saturated.
     - op bench row ``op_native`` (the drop, at least the largest V_DSsat plus 50 mV) at
       every corner; psrr at every corner; the isolator's own row ``isolator_rejection``.
   * - R2
     - V_GS1 is 0.80 to 0.87 V, not 0.6 V, so with the rail alone setting the current I_1
       falls to 3.3 to 4.2 mA at ss, -40 C and S11 reaches -7 dB.
     - Serious
     - A PMOS source mirrored from the constant-gm bias carries about 3 mA beside R_L.
     - op rows ``op_supply``, ``op_pmos`` and ``op_supply_mismatch`` at every corner; sp and
       ac at every corner.
   * - R3
     - With its body on the substrate the buffer's follower gains 0.70 to 0.79, and the
       worst-corner gain falls to 9.8 dB.
     - Serious
     - Follower in its own isolated p-well with body tied to source; well capacitance
       carried at rf_out as an estimated load.
     - buffer bench row ``buffer_gain`` (at least 0.78 at 2.5 GHz) and ac, at every corner.
   * - R4
     - A source resistor with ``temp=`` makes 317 K of noise in ngspice 45, so NF reads
       0.1 to 0.25 dB off.
     - Serious
     - Noiseless source resistor (``noisy=0``), NF = 10 log10(1 + S_in / (4 k 290 K 50 ohm)).
     - pytest known answers through the same NF code (noiseless load, matched 3 dB pad at
       300 K and 358 K), missing and garbled input cases.
   * - R5
     - A strong-inversion squarer read through a linear load has no bias point at 1.62 V.
     - Serious
     - A matched dummy squarer subtracts the standing current, and a PMOS follower reads
       the load.
     - detector bench rows ``detector_tap_a``, ``detector_law``, ``detector_settle`` and
       ``detector_off`` at every corner, then testmode.
   * - R6
     - Test-mode mismatch ran at tt only, and the two tap switches sat at different DC
       levels, so their losses differed by 0.43 dB at ss, -40 C.
     - Serious
     - The locked testmode row names all four corners with ten samples each; each tap has
       a matched coupling capacitor ahead of the mux.
     - testmode at every corner with mismatch; its deck prints each tap path's loss.
   * - R7
     - The startup bench at the step that a 2.4 GHz tone needs would run for hours.
     - Serious
     - The tone starts 200 ns before a 4 ns window, 20 us after each ramp, with TMAX 20 ns
       and a pacer source for fine steps over the last 20 ns; ``minutes = 3``.
     - startup at every corner; it reads within 0.01 dB of the function bench at tt and at
       ss_cold.
   * - R8
     - The number of unity crossings of the loop gain changes with corner, so a fixed
       ``cross=N`` measure fails or misses the worst one.
     - Moderate
     - The bench writes T(f) and a tested post script finds every crossing.
     - pytest on loops with one and three crossings, worst first and last; stability at
       every corner.
   * - R9
     - The gate and output nodes carry more capacitance than budgeted.
     - Moderate
     - Gate and output budgets raised, C_in's bottom plate carried as a wire load, the
       series inductor re-centred (now 3.0 nH for a 600 um M1).
     - sp at every corner; the extracted capacitance once the core is drawn.
   * - R10
     - A vbb taken from a divider on vdd limits supply rejection to about 6 dB.
     - Moderate
     - vbb comes from the reference current through a replica, and vbb and vcas are
       decoupled with 4 pF each.
     - psrr at every corner with the bias block in the bench; bias bench ripple figures.
   * - S1
     - Gain, S11, NF and rejection are required extracted, but the plan only simulates each
       drawn block in its own configuration, so the core, isolator and bias are never
       extracted together. Losses that add up across blocks (0.9 dB from the core and 0.7 dB
       from the isolator and bias in the worked example) could pass every single-block run
       and still miss the 10 dB gain.
     - Serious
     - Every bench of the main configuration simulates the core, isolator and bias
       extracted together (their layout keys in ``signoff/wilmatch_lna.toml``), at all five
       corners.
     - ac, sp, noise and psrr in ``signoff run signoff/wilmatch_lna.toml``.
   * - F1
     - At ff, 1.62 V, 85 C with low resistors the first circuit read NF 4.52 dB and gain
       11.05 dB, because g_m1 fell to 99 mS while the core current stayed near 9.8 mA.
     - Serious
     - The corner is locked as ff_hot. M1 became low-V_T, which leaves more of vdd_lna
       across R_L, R_L went to 120 ohm, and the cascode to 300 um for the match (design
       failure note on the ff_hot margin). The buffer's coupling capacitor went to 1.9 pF
       when its own row missed at ff_hot.
     - ac, noise, sp and psrr at all five corners, extracted: gain 13.21 dB and NF 3.80 dB
       at ff_hot; testmode with ten samples at ff_hot.
   * - F2
     - The out node carries about 0.9 pF, not 280 fF, so the hand check was 9 dB off in S11
       at 1.6 GHz and the gain falls faster than the plan at the top of the band.
     - Serious
     - The hand check now builds the gate, drain1 and out nodes from the operating point
       and the overlap capacitance, and the cascode was halved. The extracted core adds
       86.5 fF on out against the 110 fF carried as a wire load, and 139 fF from the gate
       to vss (C_in's bottom plate and wiring) against 105 fF.
     - hand check within 1.7 dB in S11 and 0.1 dB in gain at 0.8, 1.6 and 2.4 GHz; sp and ac
       extracted at every corner.
   * - F3
     - The op bench read device parameters, which an extracted netlist does not have, and
       the isolator fault was caught only through them.
     - Moderate
     - The op rows read node voltages and the supply current. Each drain-source voltage must
       exceed the device's largest V_DSsat over the five corners plus 50 mV, so the bound is
       stricter than a per-corner margin.
     - op rows at every corner on the extracted blocks; ``op_pmos`` misses its fixed bound
       at one crossing while the device keeps 224 mV (doc/crossings.rst).
   * - F4
     - ``detector_tap_a`` stood at 2.8 mV against the plan's 5 mV after two attempts.
     - Moderate
     - A third attempt (RL 30 kohm) raised the reading only 1.3 times and pushed the square
       law to 1.38 dB in a mismatch sample. The offset at x that squarer mismatch leaves
       bounds the reading near 2 to 3 mV within the follower's range.
     - detector bench at every corner; ``detector_law_mismatch`` with ten samples at tt and
       ss_hot; pending with its best figure.
   * - D1
     - Magic extracts every finger as its own device, which takes the startup bench past its
       3-minute limit.
     - Serious
     - ``make merged`` joins the fingers of the core's and the isolator's arrays into one
       instance each and keeps every extracted capacitor. At ff_hot the startup bench took
       87.5 s on the schematic, 115 s with the isolator and bias extracted and merged, and
       ran past 180 s with the isolator's 200 fingers apart. Merged fingers share one
       mismatch draw; the bias block keeps its fingers apart.
     - pytest of the merger (known answers, swapped source and drain, SPICE suffixes,
       missing input); merged against plain extraction agree within 0.02 dB in gain at
       ff_hot; the time that .ci/run prints.
   * - D2
     - The isolator fault patched the schematic, which the extracted top level no longer
       reads.
     - Serious
     - The patch now sets L 0.5 um in the schematic and the layout script alike and is built
       with ``make netlists layout``. It fails the isolator's own rejection row at four of
       the five corners (2.7 dB at ff_hot against 13 dB).
     - faults check of ``signoff/lna_isolator.toml``.
   * - D3
     - A missing via on a gate strap fed from both ends is invisible.
     - Moderate
     - The layout fault is the native drawn as a thin nfet_01v8 with no marker, which only
       LVS refuses.
     - faults check of ``signoff/lna_isolator.toml`` (``isolator_native_unmarked``, fails
       lvs).
   * - D4
     - The out node had no budget that extraction could be held to, and Magic adds stripe
       capacitance between source and drain stripes.
     - Moderate
     - 110 fF carried on out as a wire load until the core was drawn; the drawn core keeps
       metal1 over 40 % of each stripe of M2 and M4 and reads 86.5 fF of wiring on out.
     - ``core_gain`` of ``signoff/lna_core.toml`` (14.61 dB at ff_hot extracted against
       14 dB); gain at ff_hot extracted.
   * - D5
     - The native isolator was thought to leave saturation at ff_hot.
     - None (found wrong)
     - No change. Through signoff the native drops 318 mV at ff_hot, 124 mV above its
       largest V_DSsat.
     - ``op_native`` at every corner and at the crossings.
   * - T1
     - A flip-flop with a still clock has two DC solutions, so .op, .ac, .sp and .noise pick
       a trim code from their first guess, not from what was written.
     - Serious
     - Every bench that starts from a DC solve holds rst_n low, which leaves the reset code
       alone. The trim bench writes each code with the clock and holds it through its DC
       solves by nodesets on every node from the end of that write, then prints the code
       that each solution holds and stops where it differs. Nodesets on t alone, or on the
       flip-flops alone, did not hold the code (design failure notes on the nodesets).
     - the register pins in ``benches/reset_pins.spice`` and every bench's include of it;
       the code check in every deck of the trim and trim_ends benches, at every corner;
       ``op_reset_code``.
   * - T2
     - Read raw, the test-mode gain cannot land within 0.5 dB, because its error spreads
       0.7 dB over corners and mismatch; the tester cannot see the input network either.
     - Serious
     - The target is on the tester's ratio at 2.4 GHz and the search subtracts the mean error
       of its readings (-0.197 dB with the R_F trim). The step is now a step of R_F, about
       0.14 dB of ratio (U1).
     - ``trim_error`` at every corner and ``trim_error_mismatch`` with ten samples at
       ff_cold (U4); the trim bench prints each run's reading error.
   * - T3
     - A trim that can only raise ibp cannot bring the slow corners down, and g_m is a weak
       lever on the gain.
     - Serious
     - The fixed part of the ibp sink is 75 uA and the reset code 8 sits at mid-scale, so the
       codes run from -24 % to +21 % of ibp at tt. The upward range stops where the core's
       PMOS source keeps its headroom at ss_cold; M4 legs were tried and lowered the gain.
       The lever is weaker than planned: ff_hot stays 1.59 dB under the target, so
       ``trim_error`` is pending with its three attempts.
     - Superseded: the bias trim is gone, and the trim acts on R_F (U1 to U5, design
       failure notes 'Trim target out of reach at ff_hot' and 'Bias trim replaced by a
       trim of R_F').
   * - T4
     - The startup bench was at its time-out, and the register's kit cells add to every
       step of every whole-circuit transient.
     - Serious
     - The ramps run at a 1 us step limit with fine breakpoints over the window alone. The
       routed decode lost its port buffers and large clock buffers, and the testmode and
       trim readings are as short as the detector's settling allows.
     - the times of the final CI run (design failure notes 'Startup bench at its time-out'
       and 'Routed register made every transient step several times dearer').
   * - T5
     - The plan's trim range (50 to 147 uA at tt) took the core's PMOS source under its
       op_pmos bound at code 15 at ss_cold (474.7 mV against 480 mV).
     - Serious
     - Fixed part 75 uA and steps of 3.125 uA: 480.4 mV there.
     - Superseded with the bias trim: lna_bias is back to its fixed sink, and R_F carries
       no DC, so ``op_pmos`` at the reset code holds at every code.
   * - T6
     - At ss_hot the DC solve from nodesets on the flip-flops alone stepped gmin and lost the
       written code.
     - Serious
     - Nodesets on every node from the end of the write.
     - the trim bench's code check at ss_hot and in the mismatch samples.
   * - U1
     - With the reset code at mid-scale, ff_hot must rise about 1.5 dB in seven codes, which
       needs steps over 0.25 dB of ratio at tt and ss_cold.
     - Serious
     - The reset code 0011 gives the untrimmed 384 ohm at tt, three codes down to 360 ohm and
       twelve up to 520 ohm, about 0.14 dB a code. The range is used to its ends: ss_cold
       trims to code 0 and ff_hot to code 15.
     - ``trim_dac`` at every corner; ``trim_error`` at every corner.
   * - U2
     - An nfet_01v8 switch in the feedback path does not turn on at ss_cold, where its source
       sits at V_GS1 and its gate at 1.62 V.
     - Serious
     - Low-V_T switches, each a multiple of one W 2 um unit scaled with its leg's
       conductance, 5 % of the leg at tt and 11 % at ss, 85 C.
     - ``trim_dac`` at ss_cold and ss_hot; every binding row at the reset code.
   * - U3
     - A leg's poly carries capacitance that the extraction does not add, and the step at
       2.4 GHz can differ from the step at DC.
     - Serious
     - The legs are units of 0.35 um poly, and the kit's resistor model carries each unit's
       body capacitance (about 0.6 fF), which the hand check counts. Units in series for the
       small legs lost their binary weight at 2.4 GHz once extracted (0.74 LSB at ss_cold),
       so leg k is now 2^k identical units in parallel.
     - the hand check's node table; ``trim_step_error_rf`` at every corner.
   * - U4
     - The test-mode error spreads over about 1 dB with mismatch, so a part trims up to
       0.65 dB away from the target, and a mismatch row at ss_cold could not see it.
     - Serious
     - ``trim_error_mismatch`` runs ten samples at ff_cold. With the bank drawn the test-mode
       error spreads most at ss_cold (-0.67 to +0.25 dB), so ``trim_error_mismatch_ss_cold``
       runs ten samples there too; three of them miss and the row is pending. The spread of
       the readings is the detector's matching, which is the next work on the detector.
     - ``trim_error_mismatch`` and ``trim_error_mismatch_ss_cold``; the testmode row's
       samples.
   * - U5
     - Legs switched in by t lower R_F as the code rises, so the search would run backwards.
     - Serious
     - Legs closed by t_n: R_F and the ratio rise with the code, and the bank is highest at
       1111.
     - ``trim_monotonic``, which fails on a falling step at 1 MHz or at 2.4 GHz.
   * - V1
     - At fast NMOS and slow PMOS, 1.62 V, -40 C (a mixed corner, outside the five) the
       detector's square law departs by up to 0.81 dB with mismatch and the test-mode error
       spreads over 0.92 dB.
     - Serious
     - The detector's resize of V2. The case is a row of the crossings file.
     - ``detector_law_mismatch_fs_cold`` in ``make crossings``.
   * - V2
     - The test-mode error spreads from -0.67 to +0.30 dB with mismatch: at ff_cold the
       squarer's offset pulls x onto the NMOS sink's triode edge, and at ss_cold the short
       squarer copies its bias diode poorly, so its current and its law vary from part to
       part.
     - Serious
     - Squarer, dummy and bias diode at L 0.25 um, tap switches at W 3 um, RL at 41 kohm,
       with MPO, CX and the PMOS mirrors resized to keep x's range and the settling.
     - the testmode row's ten samples at every corner; ``trim_error_mismatch`` and
       ``trim_error_mismatch_ss_cold``.
   * - V3
     - Doubling RL for the tap-a reading doubles the load's time constant, and the reading
       settles 0.13 dB short at 50 ns at ss_hot.
     - Moderate
     - CX halved and the PMOS mirrors at a quarter of their gate area.
     - ``detector_settle`` at every corner.
   * - V4
     - Tap paths wired unequally in the first floor plan of the detector give a ratio error
       of 0.64 to 0.75 dB that LVS cannot see.
     - Serious
     - Two identical tap cells, each bottom-plate bus on its own plate, and g on a short bus
       of its own.
     - the square-law row of the detector's own configuration, extracted.
   * - V5
     - The drawn buffer's gate wiring lowers its coupling divider, so its gain at ff_hot falls
       from 0.811 to 0.792 against 0.78.
     - Moderate
     - Accepted with 0.012 of margin; rf_out's own capacitance costs little (0.006 for 80
       fF).
     - ``buffer_gain`` at every corner and the buffer's own configuration; the planted
       fault ``buffer_out_detour``.
   * - V6
     - Drawn, tap a loses 0.14 to 0.29 dB more than tap b, and the test-mode error's mean
       moves by about +0.3 dB, so a trim constant taken on the schematic lands parts off
       target.
     - Serious
     - The trim's target, mean reading error and first step are taken from runs with every
       block extracted.
     - ``trim_error`` at every corner and the two mismatch rows.
   * - V7
     - A reading that starts from a DC solve is off by up to 1 mV at det_out, depending on where
       the solve started, so the 5 ns tone-off readings at written codes disagreed with the
       reset code's by up to 0.34 dB.
     - Serious
     - Every reading runs 55 ns and is read over its last 5 ns, tone on or off.
     - ``trim_error_mismatch_ss_cold``; the trim's reading errors at the chosen and reset
       codes, printed by the trim bench.
   * - V8
     - In some parts at ff_cold the tap-b reading stops following the code and the search
       runs to code 15, over 1.3 dB from the target (schematic samples, and one sample with
       the detector's fingers joined).
     - Serious
     - Open. The CI run's samples, finger by finger, do not hold such a part.
     - ``trim_error_mismatch`` at ff_cold, whose ten samples would catch it.
   * - W1
     - Ten microseconds after en rises, the gain read 0.48 dB under its settled value at
       ss_hot and 0.45 dB under at ss_cold, against a limit of 0.5 dB. The isolator's gate
       recharges through R1 and M2 with a time constant of about 3.6 us there, not the
       plan's 2.4 us, and was still 105 mV low.
     - Serious
     - R1 halved to 110 kohm. The filter pole moves to about 140 kHz, and the isolator's
       rejection at 100 MHz did not move.
     - ``wake`` at every corner; the planted fault ``bias_startup_tied_off``.
   * - W2
     - The flow left pd and pd_n without a timed path, because en had no input delay, and
       the flow's report refused the run.
     - Moderate
     - en is timed as a clocked input like tm_en.
     - the flow's route, setup and hold rows.
   * - W3
     - The plan's example fault, the start-up pull-up gated by pd_n instead of pd, still
       wakes. While the block is powered down the node between the two pull-up devices
       charges to vdd, and when en rises that charge lifts su and restarts the reference in
       about 50 ns.
     - Moderate
     - The block's fault is aimed at its power-down current instead, and the wake row's
       fault ties the pull-up off for good.
     - ``bias_startup_disabled`` in the bias block's configuration (``bias_pd_idd``);
       ``bias_startup_tied_off`` (``wake``).
   * - W4
     - At ss the kit's model of one device in the routed decode, the hold buffer's
       pfet_01v8_hvt of W 0.42 um and L 0.5 um, reads about 0.4 uA off current at 85 C
       against 2 pA at ff. It sets the power-down current at ss_hot.
     - Minor
     - None needed. It stays well inside 10 uA, and the typical figure is set elsewhere.
     - ``pd_current`` at every corner.
   * - W5
     - Once the new devices reordered the mismatch draws, one of the testmode row's ten parts
       read the gain 1.74 dB high at tt. The squarer's offset moves the detector's node x by
       about 0.17 V rms, and that part had x at 0 V, where the subtraction's sinks leave
       saturation.
     - Serious
     - RL halved to 20.5 kohm and MPO doubled, so x idles where it did with about 40 % less
       offset swing. The readings halve with RL.
     - the testmode row's ten samples at every corner; ``trim_error_mismatch`` and
       ``trim_error_mismatch_ss_cold``.
