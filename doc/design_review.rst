Design review
=============

The first table holds the findings of the design review of the first plan (1 to 15) and the cases of the second review of the plan (S1 to S5). All of them were found by reading the plan and the kit's files before any design work, and nothing was simulated for them. The reviews of the polarity change (P1 to P5), of the current bleed (BL1, BL2) and of the phase-margin change (PM1 to PM5) follow, and the last table holds the changes that runs showed while building (B1 to B25).

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 25 18 10

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - 1
     - Each output sources the current of one side and sinks that of the other, so a correction that moves both loads together cancels at the output. The common-mode loop then has no gain, and after power-up both outputs can rest at 0 V with the pair off.
     - serious
     - The common-mode correction is steered into the two NMOS feed diodes only.
     - cm_phase_margin row at all 15 corner points, and the startup bench from outputs at 0 V and at vdd.
     - * built (the correction goes into the feed diodes only)
       * has run (cm_phase_margin on the schematic at 15 points, 57.8 deg at worst; the startup bench from outputs at 0 V and at vdd)
   * - 2
     - The plan predicted the UGF with the single-ended B gm1 / (2 pi CL), while the differential gain is 2 B gm1 / (s CL). The ugf gate would fail everywhere (1.4 MHz predicted against the 2.9 MHz that the bench would read for gm1 = 9 uS), and the phase margin was placed at half the real crossover.
     - serious
     - The sizer and the Verilog-A model use the differential formula. The phase margin is predicted at the differential crossover and includes the extra pole of the sink path.
     - gm and ugf gates at 15 points, and a gate unit test with a prediction off by a factor of 2.
     - * has run (the ugf row on the schematic at 15 points; the ac bench's UGF is held to the stand-in's differential figure within 2 %)
       * not built yet (gates)
   * - 3
     - Ip of a beta-multiplier core follows UT / R, and the xhrpoly resistor falls with temperature, so Ip grows 1.38 times from 27 to 85 C. The 2.3 uA budget at 27 C became 3.17 uA at 85 C before mismatch, and the low resistor corner adds about 15 %.
     - serious
     - The budget is set at 85 C, the low resistor corner and the worst sample (Ip about 0.4 uA at 27 C). The sizer models the temperature law of the core, and the resistor corners run as crossings.
     - idd and idd_mc rows at 15 points, and the crossing run with the resistor and capacitor corners.
     - * exists and has run (idd and idd_mc on the schematic at 15 points, 40 samples; idd_mc misses with 3.37 uA at fs, 85 C, listed)
       * not built yet (extracted netlist, crossing run)
   * - 4
     - The dc bench solves for one operating point, and Newton can land on the zero-current state of the self-biased core. The supply current then reads a few nA and passes the idd row, which has only a maximum, at all 600 points.
     - serious
     - The binding idd_floor row asks for at least 0.2 uA. The start-up circuit must leave no DC solution at zero current, and the startup bench compares its final state with the operating point and with 3 uA.
     - idd_floor row and startup row.
     - exists and has run (idd_floor and startup on the schematic at 15 points; the start-up leaves no zero-current solution, design review B15)
   * - 5
     - At zero input the loop balances the output currents but not the subtractor copies. A copy error passes through A = 2 and raises the tail to Ip / (1 - d1 - d2), about 1.3 Ip on a 2-sigma sample with 4 um2 copies, and the mean rises as well.
     - serious
     - The sizer predicts idd on the tail of the sample distribution from the Pelgrom fit. A dead-zone current Idz is allowed and is carried through the derivation.
     - idd_mc row, and the idd prediction gated within 20 %.
     - * exists, fails, listed (idd_mc on the schematic at 15 points and 40 samples: 3.37 uA at fs, 85 C)
       * not built yet (idd gate)
   * - 6
     - The pole of the subtractor law, n UT ln 3, is 31 mV at -40 C and falls inside the planned 30 mV sweep window. Near it the derived current is about 20 Ip and changes sign for a 4 % error in n.
     - serious
     - The DC sweep is judged only where the input is below half the pole voltage at each temperature, and the points beyond are printed.
     - DC-sweep check at -40, 27 and 85 C.
     - exists and has run (``make subtractor-check`` at -40, 27 and 85 C)
   * - 7
     - Half-scale copies feeding a mirror of ratio 2 add only abs(I1 - I2) to the tail, which makes A equal to 1 instead of 2. At 30 mV and 27 C the drawn circuit gives 0.65 B Ip against 1.82 B Ip derived, and the runaway that slewing depends on is lost.
     - serious
     - The subtractor output mirror has ratio A / k, and k stays a separate symbol in the derivation. The curve that is checked is then the one that is drawn.
     - DC-sweep check, and the comparison of the Verilog-A model with the transistors.
     - * exists and has run (``make subtractor-check``: the law with A = 1 lies 0.29 to 0.36 Ip from the sweeps, the drawn A = 2 within 0.06 Ip)
       * not built yet (Verilog-A comparison)
   * - 8
     - A differential slew of 4 V/us on 1 pF per output needs 2 uA from each output. At ss and sf at -40 C the LVT PMOS threshold is 0.6 to 0.7 V, and loads at gm/ID 10 reach only 0.9 to 1.2 uA within the headroom left by the pair and tail (1.8 to 2.3 V/us).
     - serious
     - Large-signal slew at ss and sf at -40 C is a sizer constraint, solved together with offset and phase margin. It is met with a larger load W/L or with B = 2, and the extra current is charged to the budget.
     - slew_rise and slew_fall rows at 15 points, and the slew prediction gated within 20 %.
     - * exists, fails, listed (both slew rows miss on the schematic at every point, 0.27 V/us at sf, -40 C)
       * not built yet (gate)
   * - 9
     - The LVT PMOS mismatch in the kit is 10.89 mV um, twice that of the LVT NMOS. A PMOS unit small enough for 60 deg at the differential crossover (about 2.7 um2) leaves about 6 mV of offset sigma, and the 34 um2 needed for 1.5 mV puts the mirror pole near 0.8 MHz.
     - serious
     - The NMOS mirrors may use the standard-threshold nfet_01v8 (3.36 mV um). The PMOS loads stay LVT, because the standard-threshold PMOS needs 1.0 to 1.25 V of source-gate voltage at 0.2 uA, and they are pushed towards strong inversion within the headroom. Copies come off the load nodes where possible, and the sizer must show a feasible worst-corner point before layout.
     - Feasibility report of the sizer, and the offset_sigma and phase_margin rows. The factor of two itself is held by ``tests/flow/test_second_sources.py::test_pmos_matches_twice_as_badly_as_nmos`` on our own mismatch fit.
     - * exists and has run (the fit's factor of two, the feasibility report of ``make size``, the offset_sigma row on the schematic)
       * exists, fails, listed (phase_margin misses on the schematic at every point, 51.8 deg at fs, -40 C)
   * - 10
     - Faults run side by side with max(1, cores / faults) cores each. At the plan's 3.5 s a run, the two mismatch faults and the gates' own 600 mismatch runs brought CI to about 45 minutes on 8 cores and 109 on 2, against a limit of 60. The 3.5 s turned out to be the cost of loading the kit through ``.lib``, and including the section files costs 0.23 s of CPU a run.
     - serious in the plan as written
     - The two circuit faults use the nominal idd and offset_systematic rows (15 runs each), and the offset gate reads the per-point values that signoff writes. The layout faults run one check each: ring_gap the layout check (``make check-layout``, which must say "ring open"), implant_flush the layout check too (which must say "nsd.5a", see B25) and centroid_spacing the kit's DRC. Our own decks include the section files as signoff does, and CI prints its own wall time.
     - CI wall time printed on every run, and ``tests/test_decks.py::test_header_includes_the_section_files_and_no_lib_line``. ``signoff run signoff/adaptive_ota.toml --only faults``: ring_gap and centroid_spacing caught in 8 s together on 8 cores; with implant_flush, the three caught in 11 s (the run for B25).
     - * exists and has run (CI time, deck loader, the three layout faults)
       * not built yet (the circuit faults)
   * - 11
     - Half width on one input device shifts the mean offset by n UT ln 2 (20 to 25 mV) but raises sigma only 1.22 times, so the offset_sigma row may well pass.
     - serious
     - The offset_systematic row (within 1 mV on nominal devices) is the row that this fault must fail.
     - Fault input_half_width, which must fail spec:offset_systematic.
     - not built yet
   * - 12
     - Doubling the tail doubles the branches fed from the loads but not the core or the common-mode branch. The supply current rises about 1.8 times, so the fault fails only while the clean worst-case idd is above about 1.6 uA.
     - minor
     - The sizer predicts idd of the faulted design. If it stays under 3 uA the miss is listed, and the design is not raised to catch it.
     - Fault tail_double_width.
     - not built yet
   * - 13
     - A Pelgrom patch that scales the fit and the prediction alike cancels out. One that scales only the pair term can stay within 35 % when mirror terms dominate the prediction.
     - minor
     - The patch scales every matched term of the prediction and leaves the fit alone. The fit is compared with the mismatch parameter in the kit's model file, which the hand calculation of the input pair already reads for the LVT NMOS.
     - Fault pelgrom_area, and a gate unit test with a clean prediction 30 % high.
     - not built yet
   * - 14
     - The native device nfet_03v3_nvt has models only for L from 0.5 to 0.908 um, and the LVT devices stop at 20.2 um. A size or a table lookup outside these ranges returns nothing useful.
     - minor
     - Sizes are bounded by the bins read from the model file, and a lookup past the edge of a table is an error.
     - Unit tests of the device primitives with an out-of-bin size and with the kit name nokit, and ``tests/test_lookup.py`` (a lookup just past each edge of a table, and an out-of-bin size).
     - exists and has run (both)
   * - 15
     - The budget lines of the plan summed to 2.15 uA, not the 2.3 uA it stated.
     - minor
     - The budget table was rewritten at 85 C and the low resistor corner. No test is needed beyond the idd rows.
     - idd and idd_mc rows.
     - exists and has run (idd and idd_mc on the schematic; idd_mc misses, listed)
   * - S1
     - With outp wired to inn and outn to inp and everything starting at 0 V, the pair is off, the PMOS output mirrors source nothing, and the common-mode loop can only lower the sinks. Only leakage charges the 1 pF loads, far too slowly for 100 us, and unity feedback built from ideal sources around 0.6 V hides this.
     - serious
     - A small constant PMOS current from the bias core flows into each output and is absorbed by the common-mode loop in normal operation. The startup bench closes unity feedback with direct wires.
     - Startup bench from outputs at 0 V, with direct wires.
     - * built (the core's constant currents into both outputs, design review B16)
       * has run (startup bench at 15 points, 48.6 us at worst)
   * - S2
     - The cm_phase_margin row asks for the common-mode loop that closes inside the cell (outputs, sense devices, NMOS feed diodes, sinks). A probe with common-mode injection in the external output-to-input wires measures the path through the input common mode, the tail and both loads instead, which cancels at each output and has no crossover.
     - serious
     - The common-mode sense inputs come out as two pins (cmsp, cmsn), wired to outp and outn outside the cell. The common-mode probe is placed in those wires.
     - Loop bench (cm_pm_deg).
     - has run (cm_phase_margin on the schematic at 15 points)
   * - S3
     - A weak-inversion differential-pair sensor at Ip / 4 is fully switched when a 0.6 V differential step leaves the outputs 0.3 V either side of vcm. Its transconductance falls to about 0.1 %, and a 5 % source-to-sink error then walks the common mode off by 100 mV or more, which none of the slew, cm_phase_margin and startup rows would show.
     - serious
     - The common-mode sensing must work over the full 0.6 V differential output.
     - Slew bench holding each level for 100 us, with the run void if the output common mode leaves vcm by more than 20 mV.
     - * built (the follower sense, design review B14)
       * has run (slew bench at 15 points: the common mode stays within 6.1 mV of vcm over the held levels)
   * - S4
     - An operating point returns one solution, so idd_floor can see the running state while a zero-current state also exists. A capacitor-coupled start-up that fires on a 10 us ramp can stay off on a 10 ms ramp or after a short supply dip.
     - serious
     - The startup bench adds a 10 ms ramp and a supply dip with recovery at every corner and temperature.
     - Startup bench printing settle_us once (the worst case), and only if every case settles.
     - has run (every case settles at 15 points)
   * - S5
     - No figure checks that the adaptive current falls back after a step. The startup bench starts symmetric and never fires the subtractors, and the slew bench prints only 10 to 90 % rates, so a block that keeps oscillating at high current after the first edge passes.
     - serious
     - After each slew edge, idd must return within 10 % of its operating-point value and the differential output within 5 mV of its final value, or the run is void. A startup case begins with the outputs at opposite rails.
     - Slew bench with the idd-return and settling void, and the startup case from opposite rails.
     - has run (slew bench at 15 points: idd within 6 % and the differential output within 0.1 uV over the held levels; startup from opposite rails)

Review of the polarity change
-----------------------------

The plan was changed so that the sizer predicts an NMOS-pair and a PMOS-pair version of the OTA side by side. These cases were worked by hand from our own gm/ID tables and mismatch fits against the requirements and the changed plan, and nothing was simulated for them.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 25 18 10

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - P1
     - The offset formula treated every mirror pair as independent. Each load diode drives its own output's source and the other output's feed copy, and its threshold error moves both the same way, so the diode counts twice (7 units of variance on the load node against 5). Redone this way, an NMOS pair gives about 3.2 mV and a PMOS pair with LVT NMOS loads about 3.6 mV.
     - serious
     - The predictor counts the diode once in each copy, with that copy's gm/ID, and searches the levers named in the plan.
     - ``tests/test_predict.py::test_a_diode_that_drives_two_copies_counts_twice`` and the unequal-sigma cases in both orders. The offset_sigma row at 15 points and 40 samples and the offset gate.
     - * exists and has run (formula; the offset_sigma row on the schematic at 15 points and 40 samples)
       * not built yet (gate)
   * - P2
     - A PMOS pair at -40 C, with a UT/R core at about 0.27 uA of Ip and the LVT PMOS gm/ID at fs of 22 to 26, reaches a UGF of only 0.93 to 1.09 MHz before output parasitics.
     - serious
     - The UGF is predicted at every corner point with each polarity's own pair gm/ID and the core's temperature law.
     - ``nameplate-sizer predict`` (ugf row of both starting designs). The ugf row at 15 points and the ugf gate.
     - * has run (prediction; the ugf row on the schematic at 15 points, 1.038 MHz at sf, -40 C)
       * not built yet (gate)
   * - P3
     - With a PMOS pair the tail bounds vcm from above at sf, -40 C and the pair's drain bounds it from below at fs, 85 C. With 2/4 um LVT NMOS loads the window closes, and with nfet_01v8 loads there is none.
     - serious
     - The predictor computes the window at every corner point and names the bound and the corner of each side.
     - ``tests/flow/test_predictions.py::test_pmos_pair_window_is_bounded_where_the_plan_says`` (the study circuit: 0.838 V from the pair's drain at fs, 85 C against 0.674 V from the tail at sf, -40 C, so no window). The feasibility report of ``make size`` (see B11). The dc and slew rows at 15 points.
     - * exists and has run (window, report; the dc rows on the schematic at 15 points)
       * exists, fails, listed (slew rows on the schematic at 15 points)
   * - P4
     - The slew bench voided a working block. One output's source waits for its feed node to charge, which moves the common mode by about 41 mV during each edge, and at the held level no sense device of one polarity conducts at both outputs.
     - serious
     - The 20 mV, 10 % and 5 mV tests are judged over the last 10 us of each level, and the common-mode sense is complementary or resistive.
     - Slew bench on the stand-in with a slow common-mode pole (void) and a fast one (valid), and the slew rows at 15 points.
     - * built (the follower sense, design review B14)
       * exists and has run (``tests/flow/test_standin.py::test_slew_is_void_when_a_slow_common_mode_loop_lets_the_held_level_drift`` and ``test_slew_is_valid_with_the_same_edge_glitch_and_a_fast_common_mode_loop``; no slew run on the schematic was void)
   * - P5
     - The slew headroom rule kept the conducting pair device in saturation. At fs, -40 C with vcm 0.48 V its VSD is +0.05 to -0.15 V, yet the tail lifts its source and the edge keeps 91 to 97 % of its current, so the rule would have pushed the sizer to wider loads or a larger B for nothing.
     - serious
     - The slew prediction holds the tail, the adaptive mirrors, the subtractor copies and the output devices in saturation and lets the conducting pair device run in triode.
     - ``nameplate-sizer predict`` (slew rows and the limiting device at each point). The slew prediction against the slew bench at the slow corners at -40 C, and the slew gate.
     - * has run (prediction; against the slew bench it is 12 to 54 times high at every point, listed under gates)
       * not built yet (gate)

The same reading found no fault in the 2.32 uA budget sum, start-up with the constant current from either rail, the PMOS pair's n-well tied to its source, or the common-mode loop broken at cmsp and cmsn.

Review of the current bleed
---------------------------

A constant bleed at the pair's drains was added after a study circuit showed that the offset row needs it. These cases were worked by hand from our own tables against the changed sections, and nothing was simulated for them.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 25 18 10

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - BL1
     - Each load carries Ip / 2 - Ib, so an error in either current is multiplied by 1 / (1 - beta) in the load. With a small tail mirror at sf, -40 C the tail compresses, the loads carry a third of their design current or turn off, and the load pole falls to about half. A 4/4 um tail mirror's 5.7 % current sigma is 38 % of the load current.
     - serious
     - Ib comes from a scaled replica of the tail whose drain sits at the tail node's voltage, so it compresses with the tail. The tail, replica and bleed mirrors are large and strongly inverted. The predictor gives Ip / 2 - Ib at every corner point, with the compression of the tail and of the bleed devices, and on the 4-sigma sample of the tail, replica and bleed mirrors.
     - ``nameplate-sizer predict`` (load current and its 4-sigma sample). The phase_margin, gain and offset rows at 15 points and 40 samples.
     - * has run (prediction; the offset and gain rows on the schematic at 15 points and 40 samples)
       * exists, fails, listed (phase_margin on the schematic at 15 points)
   * - BL2
     - With the bleed the load's gm falls to (1 - beta) of its value while the pair's gds stays, so only a share s of the signal current reaches the load (0.69 at beta = 0.85 in the study). The DC-sweep check would find the slope 31 % under the derived curve.
     - moderate
     - The load node's conductances are symbols of the sympy derivation, and the predictor takes s from the tables at the bias point for gm, UGF and offset.
     - ``tests/test_subtractor.py`` (slope with s), ``tests/flow/test_predictions.py::test_study_share_and_vds_follow_the_bleed`` (s = 0.686 at 0.178 V of VSD). The DC-sweep check at three temperatures and the gm and ugf gates.
     - * exists and has run (derivation, share, and the DC-sweep check at three temperatures)
       * not built yet (gates)

The same reading found sound the half-width fault's shift of n UT ln 2, the double-width tail fault, the zero systematic offset, start-up from either rail, slewing with the weak side off, the common-mode loop's structure, the subtractor arithmetic, the supply rows, noise, and the bleed pair's own mismatch (0.6 to 0.9 mV sigma).

Review of the phase-margin change
---------------------------------

The first sized schematic measured 45.5 to 49.6 deg of phase margin where the sizer predicted 65 to 69 deg, and its offset sigma read 1.85 to 1.92 mV on the 40 signoff seeds against 2.23 to 2.54 mV on 200 fresh samples. The plan then added cdg and cdd to the tables, right-half-plane zeros to the small-signal model, a confirmation of the sized design by simulation and 200-sample offset targets. These cases were found by reading the changed plan and the predictor and sizer, and nothing was simulated for them.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 25 18 10

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - PM1
     - The confirmation looked only where the model put each row's worst point, and the model had already misplaced it for offset, idd_floor and idd. Three loop points could confirm 63.5 deg while an unchecked point read 59.5 deg.
     - serious
     - ac and loop run at all 15 points, slew at every corner at -40 C (ss, sf and fs among them), and dc on 200 samples at the worst predicted point and at the worst point of the 40 signoff seeds.
     - ``tests/test_confirm.py::test_the_runs_values_are_collected_by_row_and_point`` and ``test_a_run_that_left_a_row_out_fails``. The confirmation of ``make size``.
     - exists and has run
   * - PM2
     - A 40-sample sigma has a standard error of about 11 %, so a design on a 2.85 mV target reads above 3 mV on 40 samples about 32 % of the time, and every layout draws its 40 afresh. The same holds for the worst of 40 supply-current samples.
     - serious
     - The offset target in ``blocks/adaptive_ota/spec.yaml`` is 2.5 mV on 200 samples, and idd_mc is held at the mean plus 3 sigma of the samples, both predicted and confirmed.
     - ``tests/test_spec.py::test_the_real_spec_loads_against_the_real_lock``, ``tests/test_confirm.py::test_the_runs_values_are_collected_by_row_and_point`` (mean plus 3 sigma by hand). The offset_sigma and idd_mc rows on the schematic.
     - exists and has run
   * - PM3
     - The design must meet its rows under the kit's resistor law while ngspice holds xhrpoly flat. A model 15 % optimistic at fs, -40 C predicts 1.16 MHz, ngspice measures 1.15 MHz and no correction fires, yet under the kit's law the design sits at 0.99 MHz.
     - serious
     - Every correction is formed against the prediction under the simulator's law at the same point and applied to the kit-law figures.
     - ``tests/test_confirm.py::test_a_correction_formed_under_the_kit_law_at_minus_40_would_pass_a_design_that_misses``.
     - exists and has run
   * - PM4
     - Only the chosen design was to be confirmed, the polarity was chosen on uncorrected figures, and the PMOS pair's start design had no follower sense, so the predictor fell back to a sense pair on the outputs and biased the followers from the pair's own rail.
     - serious
     - Both polarities are drawn in full, with native NMOS followers and an LVT PMOS sense pair for the PMOS pair, predicted in real volts, confirmed by simulation, and the polarity is chosen on the confirmed margins.
     - ``tests/test_netlist.py::test_the_pmos_pair_swaps_the_amplifiers_rails_and_keeps_the_core``, ``tests/flow/test_follower_bias.py``, ``tests/test_sizer.py::test_a_round_that_meets_every_target_ends_the_search``. The confirmation of ``make size``.
     - exists and has run
   * - PM5
     - The gates read the predictions in the sized file, which would hold corrected figures that equal the measurements by construction. A correction kept from one round over-penalises the next design, and dropping it sends the search back, so it can oscillate.
     - serious
     - The sized file keeps the uncorrected predictions with each round's corrections and measurements beside them, and the gates' reader refuses a file whose predictions carry a correction. Each round forms its corrections on its own design, and the best confirmed round is kept.
     - ``tests/test_confirm.py::test_the_gates_read_uncorrected_predictions_and_refuse_corrected_ones``, ``tests/test_sizer.py::test_the_round_limit_ends_with_the_short_row_named_and_its_best_round_kept``.
     - exists and has run

Changes found while building
----------------------------

These cases came up while the tables and the mismatch fit were built, each shown by a run. They change the plan, so they get the same kind of row.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 25 18 10

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - B1
     - Tables at one width of 5 um scaled by W/5 give the current of a 3.7 um LVT NMOS 6 % high and of a 3.7 um LVT PMOS 10 % low, because the models change with W and have a bin edge at 3 um. Any figure that the sizer reads for a finger away from 5 um would carry that error.
     - serious
     - The tables sweep five finger widths (0.42, 1, 2, 4 and 8 um) and a lookup interpolates per um of width in log W.
     - ``tests/flow/test_second_sources.py::test_lookup_against_a_fresh_operating_point`` (within 3 % for all four devices). The doubling test of W from 2 to 4 um fails for three devices and stays as a listed miss, because the kit itself is not linear there.
     - exists and has run
   * - B2
     - A diode-connected device at a fixed current moves its own VDS with each mismatch draw, and drain-induced barrier lowering then shrinks the spread of its gate voltage (by 11 % for the LVT PMOS at W = L = 1 um). A_VT of the LVT PMOS came out 13 % under the kit's figure that way.
     - serious
     - Each device is held at its current by a servo on its gate with the drain at a fixed VDS. Beta mismatch is taken from the current spread at one strong-inversion VGS after the threshold's own effect is regressed out.
     - ``tests/flow/test_second_sources.py::test_fitted_avt_against_the_kit`` and the 40-seed pair test.
     - exists and has run
   * - B3
     - ``set rndseed`` in ``.spiceinit`` does not reach ngspice's ``agauss`` draws, so runs with "fixed" seeds gave a new sample each time, and the 40-seed pair test passed or failed from one run to the next.
     - serious
     - Every deck carries ``.option seed=N``.
     - ``tests/test_decks.py::test_a_seed_repeats_its_draw_and_another_seed_differs``.
     - exists and has run
   * - B4
     - nfet_01v8 at W = 0.42 um and L = 20.19 um returns 4.8e5 A at ss and 85 C, and the sweep then stalls in ngspice's convergence aids.
     - minor
     - The longest table length is 16 um, and the sweeps start at VDS = 0.1 V. A lookup past 16 um is an error.
     - ``make tables`` over all 60 runs.
     - exists and has run
   * - B5
     - ngspice holds the kit's xhrpoly flat with temperature: a run of sky130_fd_pr__res_xhigh_po (w = 1, l = 100) gives 2.1189e5 ohm at -40, 27 and 85 C, because its body resistance is an expression of node voltages and ngspice then drops the model's tc1 and tc2. The kit's law (tc1 = -2.47e-3 /K) lowers it 13 % from 27 to 85 C, so every signoff figure at -40 or 85 C sees a kinder UT/R core than the kit describes. ngspice also ignores the n-well model's tref.
     - serious
     - The predictor carries both laws. The sizer must meet the rows under the kit's law, and the gates compare the simulator's law with signoff's figures. The item stands open with a reason that starts with "tool:".
     - ``tests/flow/test_kit_second_source.py::test_ngspice_holds_xhrpoly_flat_with_temperature``, ``tests/test_predict.py::test_resistor_laws_by_hand``, ``tests/flow/test_predictions.py::test_kit_law_against_the_simulators_law``.
     - exists and has run
   * - B6
     - The LVT PMOS carries 3.3 nA/um at VGS = 0 at fs and 85 C, more than a 160 um pair at 0.2 uA a side needs. Its source-gate voltage is negative there, outside tables that started at 0 V, and the prediction of the study circuit stopped at that point.
     - serious
     - The sweeps of the 1.8 V devices start at -0.2 V.
     - ``nameplate-sizer predict`` on the study circuit at all 15 corner points.
     - exists and has run
   * - B7
     - The tables step VSB by 0.3 V, and in weak inversion the current changes about tenfold over one step. Interpolated linearly, the NMOS pair of the starting design at VSB = 0.26 V carried 0.196 uA in the tables against 0.162 uA in a fresh ngspice operating point (17 %).
     - serious
     - The lookup interpolates log ID on every axis and carries gm, gds and gmb as their ratio to ID.
     - ``tests/test_lookup.py::test_weak_inversion_current_between_vsb_points_follows_the_body_effect``, ``tests/flow/test_predictions.py::test_gm_against_a_fresh_operating_point`` (within 5 % for the pair and a load of both starting designs).
     - exists and has run
   * - B8
     - The kit scales the nfet_01v8 mismatch by (0.035 x 7 / W + 0.965), 45 % more at W = 0.5 um, which a pure 1/sqrt(W L) fit cannot follow. The fit gave 2.68 mV for a 0.5/4 um device against 3.57 mV by the kit's expression, and the offset predicted for the study circuit came out 16 % low in all three rows.
     - serious
     - The mismatch fit gains a geometry term (a + b / W + c / L) from our own runs over eight geometries, and the predictor uses it. The study's offsets then come out 14, 3 and 4 % low.
     - ``tests/flow/test_second_sources.py::test_geometry_fit_against_the_kit`` (four sizes fail and are listed misses), ``tests/flow/test_predictions.py::test_study_circuit_against_its_simulation``.
     - exists and has run
   * - B9
     - In the first row of the study circuit the pair sits at 0.08 V of VSD, below the tables' first VDS point of 0.1 V. Its gds is read at 0.1 V, and the share comes out 0.82 against the 0.77 that the plan's simulation gave, which leaves the offset of that row 14 % low.
     - minor
     - None yet. The case stays in as a listed miss. Extending the VDS grid below 0.1 V would mend it, and the reason for the 0.1 V start (B4) must then be checked again.
     - ``tests/flow/test_predictions.py::test_study_share_with_the_pair_below_the_tables_vds`` (listed miss).
     - exists, fails, listed
   * - B10
     - The slew prediction raised the tail in 40 steps 10 % apart and took the largest step that held, so the slew came in steps of 10 %, which leaves a search nothing to climb between steps, and a step that held above one that failed still counted, though the tail stops at the first.
     - moderate
     - The tail rises from Ip and stops where the first device leaves saturation, interpolated in log current between 16 steps; a diode that would need more than vdd across it counts as failed at once. Against 40 steps the slew of the starting designs and of two sized designs moves by 0.6 % at most. The starting NMOS design's worst slew went from 2.80 to 2.87 V/us.
     - ``make predict`` before and after; ``tests/flow/test_sizing.py::test_a_batch_predicts_each_candidate_as_it_would_alone``.
     - exists and has run
   * - B11
     - Sized for its best worst-corner margin, the PMOS pair's vcm window is 13 mV wide or closed: the pair's drain bounds it from below at fs, 85 C and the tail from above at sf, -40 C, as P3 foresaw. A vcm that sits on the edge of a predicted window would leave the pair or the tail out of saturation at one corner after extraction.
     - serious
     - The vcm window enters the search's score as a row of its own that must hold 3 % inside its bounds at every corner point, and the report names a closed or missed window as a conflict. The NMOS pair's window is about 270 mV wide.
     - ``make size`` (feasibility report); ``tests/test_sizer.py::test_a_vcm_outside_its_window_sets_the_score`` and ``test_a_vcm_outside_the_window_is_a_conflict``.
     - exists and has run
   * - B12
     - With a budget of seconds, differential evolution from a plain Latin hypercube of 48 candidates ended far from its best: over four seeds the NMOS pair's smallest margin ranged from +2.7 to +15.3 %, and with the committed seed the polarity that won changed with the budget.
     - serious
     - The search starts from the best 50 of a Latin hypercube of 200 candidates judged at all 15 corner points, and after the first round refines with smaller steps. Over the same four seeds the NMOS pair then lands at +13.5 to +16.5 % and is chosen every time, and both polarities are sized in 7.3 to 8.3 s (median 7.6 s over 5 runs) on 8 cores, with the number of gates on each load node among the parameters.
     - ``tests/benchmarks/size_speed.py --seeds 1,2,3`` on 2026-12-23.
     - exists and has run
   * - B13
     - The sizer put an n-well resistor in series with the core's xhrpoly to make the core nearly constant-gm. Magic extracts no device from an n-well resistor, so the layout of such a core could never be matched in LVS.
     - serious
     - The core's resistor is xhrpoly alone, and the sizer no longer searches the n-well share. The search was run again with the supply of every drawn part (B14 to B16).
     - ``make size`` on 2026-12-23: NMOS pair chosen, smallest margin +8.1 % in the search and +6.8 % as drawn (offset_sigma at fs, 85 C).
     - exists and has run
   * - B14
     - A weak-inversion sense pair is fully switched at 0.3 V from vcm (S3), a resistive average on the outputs would need tens of megohms to keep 40 dB of gain, with a few hundred fF of poly on each output, and at vcm near mid-supply no MOS of either type conducts in strong inversion at both 0.25 and 0.85 V.
     - serious
     - Native followers (nfet_03v3_nvt, whose threshold is near zero) copy cmsp, cmsn and vcm, two xhrpoly resistors average the first two, and one LVT pair compares the average with the vcm follower. A copy r of the reference side is subtracted at the cm diode so that the pair stays balanced while the cm copies carry what the loop needs. The followers draw Ip / 3 beside the sense tail of Ip / 4.
     - Operating points of the schematic with the outputs held 0.6 V apart: the output common mode moves by 2 mV at most over nine corner points, and the supply current by under 0.2 %. The slew bench (S3, P4) at 15 points.
     - has run (operating points; slew bench, with the common mode within 6.1 mV of vcm over the held levels)
   * - B15
     - A beta-multiplier core whose diode also fed the tail bank carried about 1.3 pF on that node. It started in about 150 us at tt, 27 C from a two-diode start-up stack and not at all within 200 us at ss, -40 C, where the stack stopped conducting at a few pA. A start-up stack between the core's gates leaks when the core runs at ff, 85 C, where the gap between the two gates reaches 0.40 V.
     - serious
     - The core has small devices of its own and feeds the tail's reference diode through a copy of its PMOS mirror. Its start-up is a kicker from vdd into the core's diode, turned off by a copy of the core's current charging a MOS capacitor, so nothing flows once the core runs and the zero-current state has no solution.
     - Transients from outputs at 0 V, at vdd and at opposite rails with the 10 us ramp: settled in 19 to 37 us at tt 27, ss -40, sf -40 and ff 85 C. The startup bench (S1, S4, S5) at 15 points.
     - has run (transients; startup bench, 48.6 us at worst)
   * - B16
     - From outputs at 0 V the constant currents alone charge each output, whose load is 1 pF plus about 2.8 pF of pair gate, because the pair is off until the outputs near vcm. At 10 nA that takes about 150 us.
     - serious
     - The startup row is predicted as that charging time, and the constant current into each output is a parameter of the search (whole fingers of the core's PMOS mirror, 44 nA at tt, 27 C as drawn).
     - ``nameplate-sizer predict`` and ``make size`` (28.7 us at ss, -40 C, against 34 us settled in the transient above). The startup bench.
     - has run (prediction; startup bench, 48.6 us at sf, -40 C against 47.4 us predicted there)
   * - B17
     - With a 1/1 um sense pair the follower sets its gates at vcm less the native's VGS, about 0.47 V at fs, -40 C, where the pair's VGS leaves its tail 21 mV. The tail then carries half its current and the output common mode sits 37 mV above vcm.
     - serious
     - The sense pair is 4/1 um with 4 fingers and the followers have 6 fingers, which lowers both VGS. The common mode then lies within -2.5 and +8 mV of vcm at nine corner points.
     - Operating points of the schematic at nine corner points.
     - has run
   * - B18
     - ngspice printed an error from the xhrpoly model's voltage law on one mismatch sample of the dc bench: a plain first Newton pass threw a resistor body far enough that the law overflowed, and signoff voids a run with an error in its log.
     - minor
     - The dc bench goes straight to gmin stepping (``.option noopiter``).
     - ``signoff sim signoff/adaptive_ota.toml dc --schematic``: 615 runs without an error.
     - exists and has run
   * - B19
     - On the 10 ms ramp from outputs at opposite rails, the startup bench at tt, 85 C timed the settling at 500 us, the rest of the ramp. Under the trapezoidal rule the current of every capacitance on the ramping supply rang from one time point to the next, and idd read 1.0 and 2.8 uA in turn about its true 1.9 uA, so it never stayed within 10 % of the operating point while the supply moved.
     - serious
     - The slew and startup benches integrate with Gear's method.
     - ``signoff sim signoff/adaptive_ota.toml startup --schematic --corner tt`` on the first sizing: every case settled in 5 to 30 us at tt.
     - exists and has run
   * - B20
     - The drawn bias core and its tail mirror carry 0.277 uA at sf, -40 C and 0.487 uA at fs, -40 C, where the core's UT / R law gives 0.367 uA at every corner. The core branch itself moves by about 10 %, and the tail's copy of its reference (2 fingers against 31 of 0.42 um) by 18 % down at sf and 15 % up at fs, so the predicted crossover at fs, -40 C is 25 to 28 % low.
     - serious
     - None yet: the predictor keeps the core's law. The confirmation's per-point corrections of idd, ugf and the phase margins carry the spread into the search.
     - ``tests/flow/test_loop_model.py`` at fs, -40 C (listed misses, with the figures).
     - exists, fails, listed
   * - B21
     - A device of 0.42 um fingers whose total width is 4.2 um in 10 fingers (or 2.1 um in 5) found no model in ngspice under signoff's compatibility mode, which divides W by nf to just under the smallest bin's edge, and the calibration of a PMOS-pair design stopped there.
     - serious
     - The netlist writes such a device 0.1 nm wider in all, which keeps every finger inside its bin and stays far inside LVS's 1 %.
     - ``tests/test_netlist.py::test_the_smallest_finger_width_is_written_just_inside_its_bin``.
     - exists and has run
   * - B22
     - Under xhrpoly's kit law with the drawn pair, idd reached 3.16 uA (fs, 85 C) and the UGF 0.89 MHz (-40 C).
     - serious
     - Core resistor in p+ poly (+0.51e-3 /K).
     - ``tests/flow/test_kit_law.py``.
     - exists and has run
   * - B23
     - The block notes held the outputs at vcm on every sample, and placed the phase-margin and slew misses on the schematic's pair alone.
     - minor
     - Words added where each is read.
     - none needed (documents only)
     - done
   * - B24
     - The notes and the listing held idd_mc met, while with the drawn pair it reached 3.228 uA at fs, 85 C.
     - minor
     - Words added to both.
     - none needed (documents only)
     - done
   * - B25
     - A DRC run outside this project's flow flagged nsd.5a and psd.5a on both drawn cells: each tap ring's implant stopped flush with the tap's inner edge, 0 um against 0.125 um. Neither deck that signoff runs checks this enclosure.
     - serious
     - Each ring side's implant encloses its tap by 0.125 um on every edge. The layout check measures every diffusion's and tap's enclosure by its implant, and the planted fault implant_flush must make it say "nsd.5a".
     - ``tests/test_layout_check.py`` (0.125 um passes, 0.120 and 0.060 um fail, the least of two in both orders, a tap under no implant), ``tests/test_primitives.py::test_tap_ring_implant_encloses_its_tap_on_every_edge``, fault implant_flush.
     - exists and has run
