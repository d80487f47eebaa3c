Design review
=============

The table holds the findings of the design review of the first plan (1 to 15) and the cases of the second review of the plan (S1 to S5). All of them were found by reading the plan and the kit's files before any design work, and nothing was simulated for them.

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
     - not built yet
   * - 2
     - The plan predicted the UGF with the single-ended B gm1 / (2 pi CL), while the differential gain is 2 B gm1 / (s CL). The ugf gate would fail everywhere (1.4 MHz predicted against the 2.9 MHz that the bench would read for gm1 = 9 uS), and the phase margin was placed at half the real crossover.
     - serious
     - The sizer and the Verilog-A model use the differential formula. The phase margin is predicted at the differential crossover and includes the extra pole of the sink path.
     - gm and ugf gates at 15 points, and a gate unit test with a prediction off by a factor of 2.
     - not built yet
   * - 3
     - Ip of a beta-multiplier core follows UT / R, and the xhrpoly resistor falls with temperature, so Ip grows 1.38 times from 27 to 85 C. The 2.3 uA budget at 27 C became 3.17 uA at 85 C before mismatch, and the low resistor corner adds about 15 %.
     - serious
     - The budget is set at 85 C, the low resistor corner and the worst sample (Ip about 0.4 uA at 27 C). The sizer models the temperature law of the core, and the resistor corners run as crossings.
     - idd and idd_mc rows at 15 points, and the crossing run with the resistor and capacitor corners.
     - not built yet
   * - 4
     - The dc bench solves for one operating point, and Newton can land on the zero-current state of the self-biased core. The supply current then reads a few nA and passes the idd row, which has only a maximum, at all 600 points.
     - serious
     - The binding idd_floor row asks for at least 0.2 uA. The start-up circuit must leave no DC solution at zero current, and the startup bench compares its final state with the operating point and with 3 uA.
     - idd_floor row and startup row.
     - not built yet
   * - 5
     - At zero input the loop balances the output currents but not the subtractor copies. A copy error passes through A = 2 and raises the tail to Ip / (1 - d1 - d2), about 1.3 Ip on a 2-sigma sample with 4 um2 copies, and the mean rises as well.
     - serious
     - The sizer predicts idd on the tail of the sample distribution from the Pelgrom fit. A dead-zone current Idz is allowed and is carried through the derivation.
     - idd_mc row, and the idd prediction gated within 20 %.
     - not built yet
   * - 6
     - The pole of the subtractor law, n UT ln 3, is 31 mV at -40 C and falls inside the planned 30 mV sweep window. Near it the derived current is about 20 Ip and changes sign for a 4 % error in n.
     - serious
     - The DC sweep is judged only where the input is below half the pole voltage at each temperature, and the points beyond are printed.
     - DC-sweep check at -40, 27 and 85 C.
     - not built yet
   * - 7
     - Half-scale copies feeding a mirror of ratio 2 add only abs(I1 - I2) to the tail, which makes A equal to 1 instead of 2. At 30 mV and 27 C the drawn circuit gives 0.65 B Ip against 1.82 B Ip derived, and the runaway that slewing depends on is lost.
     - serious
     - The subtractor output mirror has ratio A / k, and k stays a separate symbol in the derivation. The curve that is checked is then the one that is drawn.
     - DC-sweep check, and the comparison of the Verilog-A model with the transistors.
     - not built yet
   * - 8
     - A differential slew of 4 V/us on 1 pF per output needs 2 uA from each output. At ss and sf at -40 C the LVT PMOS threshold is 0.6 to 0.7 V, and loads at gm/ID 10 reach only 0.9 to 1.2 uA within the headroom left by the pair and tail (1.8 to 2.3 V/us).
     - serious
     - Large-signal slew at ss and sf at -40 C is a sizer constraint, solved together with offset and phase margin. It is met with a larger load W/L or with B = 2, and the extra current is charged to the budget.
     - slew_rise and slew_fall rows at 15 points, and the slew prediction gated within 20 %.
     - not built yet
   * - 9
     - The LVT PMOS mismatch in the kit is 10.89 mV um, twice that of the LVT NMOS. A PMOS unit small enough for 60 deg at the differential crossover (about 2.7 um2) leaves about 6 mV of offset sigma, and the 34 um2 needed for 1.5 mV puts the mirror pole near 0.8 MHz.
     - serious
     - The NMOS mirrors may use the standard-threshold nfet_01v8 (3.36 mV um). The PMOS loads stay LVT, because the standard-threshold PMOS needs 1.0 to 1.25 V of source-gate voltage at 0.2 uA, and they are pushed towards strong inversion within the headroom. Copies come off the load nodes where possible, and the sizer must show a feasible worst-corner point before layout.
     - Feasibility report of the sizer, and the offset_sigma and phase_margin rows. The factor of two itself is held by ``tests/flow/test_second_sources.py::test_pmos_matches_twice_as_badly_as_nmos`` on our own mismatch fit.
     - * exists and has run (the fit's factor of two)
       * not built yet (feasibility report, rows)
   * - 10
     - Faults run side by side with max(1, cores / faults) cores each. At the plan's 3.5 s a run, the two mismatch faults and the gates' own 600 mismatch runs brought CI to about 45 minutes on 8 cores and 109 on 2, against a limit of 60. The 3.5 s turned out to be the cost of loading the kit through ``.lib``, and including the section files costs 0.23 s of CPU a run.
     - serious in the plan as written
     - The two circuit faults use the nominal idd and offset_systematic rows (15 runs each), and the offset gate reads the per-point values that signoff writes. Our own decks include the section files as signoff does, and CI prints its own wall time.
     - CI wall time printed on every run, and ``tests/test_decks.py::test_header_includes_the_section_files_and_no_lib_line``.
     - exists and has run (both)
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
     - not built yet
   * - S1
     - With outp wired to inn and outn to inp and everything starting at 0 V, the pair is off, the PMOS output mirrors source nothing, and the common-mode loop can only lower the sinks. Only leakage charges the 1 pF loads, far too slowly for 100 us, and unity feedback built from ideal sources around 0.6 V hides this.
     - serious
     - A small constant PMOS current from the bias core flows into each output and is absorbed by the common-mode loop in normal operation. The startup bench closes unity feedback with direct wires.
     - Startup bench from outputs at 0 V, with direct wires.
     - not built yet
   * - S2
     - The cm_phase_margin row asks for the common-mode loop that closes inside the cell (outputs, sense devices, NMOS feed diodes, sinks). A probe with common-mode injection in the external output-to-input wires measures the path through the input common mode, the tail and both loads instead, which cancels at each output and has no crossover.
     - serious
     - The common-mode sense inputs come out as two pins (cmsp, cmsn), wired to outp and outn outside the cell. The common-mode probe is placed in those wires.
     - Loop bench (cm_pm_deg).
     - not built yet
   * - S3
     - A weak-inversion differential-pair sensor at Ip / 4 is fully switched when a 0.6 V differential step leaves the outputs 0.3 V either side of vcm. Its transconductance falls to about 0.1 %, and a 5 % source-to-sink error then walks the common mode off by 100 mV or more, which none of the slew, cm_phase_margin and startup rows would show.
     - serious
     - The common-mode sensing must work over the full 0.6 V differential output.
     - Slew bench holding each level for 100 us, with the run void if the output common mode leaves vcm by more than 20 mV.
     - not built yet
   * - S4
     - An operating point returns one solution, so idd_floor can see the running state while a zero-current state also exists. A capacitor-coupled start-up that fires on a 10 us ramp can stay off on a 10 ms ramp or after a short supply dip.
     - serious
     - The startup bench adds a 10 ms ramp and a supply dip with recovery at every corner and temperature.
     - Startup bench printing settle_us once (the worst case), and only if every case settles.
     - not built yet
   * - S5
     - No figure checks that the adaptive current falls back after a step. The startup bench starts symmetric and never fires the subtractors, and the slew bench prints only 10 to 90 % rates, so a block that keeps oscillating at high current after the first edge passes.
     - serious
     - After each slew edge, idd must return within 10 % of its operating-point value and the differential output within 5 mV of its final value, or the run is void. A startup case begins with the outputs at opposite rails.
     - Slew bench with the idd-return and settling void, and the startup case from opposite rails.
     - not built yet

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
