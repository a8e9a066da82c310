Design review table
===================

This is the project's table of the design-review findings. It has one row for every finding of the design reviews (R1 to R28) and for the four cases of the second review (S1 to S4). Each row gives the failing case, the fix that the plan now carries and the test or run that covers the finding. The state column tells how far that test is. A *built* finding has its test in place. A *part built* finding has one part under test, and the rest waits for the step named in its row. A *not built* finding waits for the step named in its row, and it stands in signoff/pending under the row named there. A *known miss* is a test that runs and is marked as an expected failure, listed under Known misses below.

Severity uses two grades. A finding is *high* when the block fails its specification or a result is silently wrong. It is *medium* when a figure is wrong but a later check would catch it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 26 25 6

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - State
   * - R1
     - The operating-point cgg of sg13_lv_nmos (W 10 um, L 0.13 um, ng 5, Vgs 0.55 V, Vds 0.6 V) is 3.25 fF where an .ac run gives 12.4 fF, and fT is near 21 GHz rather than 80 GHz. An Lc resonated with the operating-point value of M2 (55 fF) is 17 nH and leaves S21 at 8.4 dB.
     - high
     - The tables hold the total small-signal capacitances (Cgs, Cgd, Cgb, Csb and Cdb) kept apart, taken from .ac currents in the same ngspice process. fT comes from the total, and the first cut uses it.
     - ``tests/test_tables.py::test_r1_gate_capacitance_against_ac_deck`` holds one table point (sg13_lv_nmos, the table device of W 40 um in 20 fingers, L 0.13 um, Vgs 0.55 V, Vds 0.6 V, tt) against a one-device .ac deck within 1 %, and the plan's device of W 10 um in 5 fingers at 12.4 fF within 1 %. ``tests/test_tables.py::test_r1_op_cgg_leaves_out_overlap`` checks that the operating-point cgg is under a third of the table's total. The input capacitance of stage 2 against the tool is not built and waits for the stage sizing (row ``hootir:tool:sizing``).
     - part built
   * - R2
     - Cgd and Cgb of Mn shunt the gate instead of sitting in series with Cf, because its drain is at AC ground, and the null falls at 3.79 GHz where Eqs. (2) and (4) put 4.25 GHz (400 um Mn, Cf 0.93 pF, If 0.35 mA). The follower's capacitances are not reciprocal (Cgs 316 fF against Csg 187 fF for 50 um, L 1 um), and Eq. (5) gives 5.03 GHz for a null at 4.235 GHz while Eq. (2) predicts 28 ohm of negative resistance where 16.5 ohm is cancelled.
     - high
     - Eqs. (2) to (6) are reported beside the branch model with their error and size nothing. Sizing uses the admittance of the real branch, built from the tables' small-signal data of Mn with Cf, the tail and the end capacitances of Lf, and corrected once against an ngspice .ac run of the drawn branch.
     - ``tests/test_notch.py::test_r2_branch_against_ngspice`` runs the bare branch from design/sizes.toml with its tail at the tool's If_c in ngspice at tt, slow_hot and fast_cold, and holds the tool's null within 0.5 % (it reads 0.28 to 0.32 % low for the centred sizes of a68cc24) and the simulated real part within 1 ohm (-0.033 to -0.043 ohm). ``test_drain_choice_against_ngspice`` does the same for both drain choices at tt, null and null impedance. ``test_equations_against_hand_values`` holds Eqs. (2) to (6) against a hand calculation. `hootir notch` reports the paper's model beside the branch (doc/notch.md). The correction from the drawn notch is ``hootir centre``. Each round fits a gate capacitance and a series resistance at every corner to one ngspice .ac run of the extracted notch and re-centres Cf and If. ``tests/test_centring_drawn.py::test_the_corrected_prediction_meets_ngspice_on_the_extraction`` holds the last round's prediction against ngspice on the build's extraction at slow_hot and fast_cold within 15 MHz (1.77 and 2.62 MHz found), and ``tests/test_centring.py`` holds the loop on a fake drawn notch (doc/notch.md, section Centring on the drawn notch).
     - built
   * - R3
     - The same branch at 0.34 mA has its null at 4.235 GHz and -0.02 ohm as one ng 8 device, at 4.295 GHz and +82 ohm with rfmode 1, and at 4.225 GHz and +40 ohm as eight single-finger RF instances.
     - high
     - Every transistor has one form in the tables, the schematic and the layout (rfmode 0, one instance with ng fingers, and dummies as separate shorted instances). Magic's extraction still splits each device into single-finger instances. This stands as a known miss, and the correction from the drawn branch sizes against the extracted form.
     - ``tests/test_form.py`` reads the extracted notch_core that the sign-off simulates and compares each transistor's form with the schematic. ``test_extraction_differs_only_in_split_fingers`` checks that split fingers are the only difference, and ``test_extraction_keeps_schematic_form`` is the known miss below. ``tests/test_notch.py::test_r3_extracted_core_against_the_branch_model`` holds the branch model against the extracted notch_core at tt within 20 MHz and 1 ohm, and is a known miss below (row ``hootir:form:notch_core``). The centring sizes against the extracted form, so the sign-off judges the corrected notch (R2).
     - known miss
   * - R4
     - The kit's PCell, Magic's generator and the LVS deck read inductor2's d as the inner opening. A 5 nH spiral of 3 turns, 10 um wide at 2.1 um spacing, is 315 um outside and 247 um inside, and 315 um written as d draws about 6.7 nH and moves the notch to about 3.7 GHz.
     - high
     - design/sizes.toml stores the kit's d. One function converts between inner and outer diameter for the tool, the layout generator and the model.
     - ``tests/test_model_lib.py::test_r4_lf_through_sizes_schematic_and_layout`` takes the 2 nH Lf from design/sizes.toml (2 turns, d 221.96 um, from ``hootir spiral``), finds the same d on the XLf line of xschem/notch.spice, reads the d that the kit's LVS deck measured in the sign-off run (221.98 um), and runs the committed model at that d in ngspice: 2.0001 nH, within 2 % of 2 nH. ``tests/test_inductor.py::test_first_cut_diameters`` holds the conversion (247 um inside is 315.4 um outside), and ``tests/test_layout.py::test_bad_spiral_sizes_stop_without_gds`` stops a d that the PCell would silently raise.
     - built
   * - R5
     - A 5 nH TopMetal2 spiral has about 265 fF of metal capacitance to substrate. If the spirals are cut out and their capacitance lives only in the model, the extracted netlist holds roughly a quarter of what Magic finds and pex fails. Magic in fact finds far less on the kit's cell: it takes the PCell's no-fill layers as blockages of the edge fields and counts the area alone (96 fF for the first-cut spiral, 236 fF on the metal alone).
     - medium
     - The project's extraction keeps each spiral's metal capacitance as wiring capacitors at its terminals, and the extracted inductor2 instances turn the model's own oxide capacitance off to avoid counting it twice. The extraction must hold at least half of the capacitance that Magic finds.
     - The sign-off's pex item passes on notch with the project's netlist (342.8 fF against Magic's 281.6 fF in the sign-off run that doc/notch.md names). ``tests/test_extraction.py::test_r5_extraction_against_magic_from_the_signoff_run`` reads Magic's netlist from the sign-off run and holds the difference to what the field solve adds to the spiral's area term within 3 fF. ``tests/test_model_lib.py::test_end_capacitance_against_hand_value`` checks the model's end capacitors. The capacitance itself is R16's.
     - built
   * - R6
     - With k = 0.02 between Lg and Lo, S11 at 5.25 GHz moves from -13.5 dB to -8.8 dB. Two 180 um spirals 250 um apart have k near 0.9 %.
     - high
     - The tool computes k for every pair of drawn spirals by the partial-inductance sum that also gives L, and the floorplan keeps every k under 0.2 %. The sizing report shows the rows again with the computed couplings in a schematic run.
     - ``tests/test_inductor.py::test_coaxial_loops`` holds the coupling code against Maxwell's formula within 1 % (0.06 % found) at three geometries, and ``test_coupling_of_spirals`` runs it on two drawn spirals. The figure of the failing case is not reproduced: two 2-turn spirals of 180 um outside give k of -1.41 % at 250 um between centres. The layout build of the whole LNA prints the floorplan's largest k (rows ``hootir:tool:coupling`` and ``hootir:cell:irlna``).
     - part built
   * - R7
     - M1 mirrored 1:20 from a diode at 15 uA/um draws 4.14 mA at tt and 4.27 mA at fast_cold instead of 3 mA, because its drain is at vdd and the reference's is near 0.5 V. With stage 2, If and the references the total is 8.0 to 8.4 mA at fast_cold.
     - high
     - Mirror ratios are set from table points at each device's own Vds at every corner. The supply budget is held at fast_cold with the maximum setting of nset and the worst mismatch sample, and it counts the notch generator.
     - ``tests/test_tables.py::test_r7_drain_current_against_op`` covers the table part. It holds the drain current at Vds 1.2 V against 0.5 V at equal Vgs (L 0.13 um) against a direct .op within 1 %. The tool's supply current against an .op of the whole bias network at fast_cold within 2 % waits for the stage sizing and the bias (rows ``hootir:tool:sizing`` and ``hootir:cell:bias``).
     - part built
   * - R8
     - .noise holds the 50 ohm source at the simulation temperature. At slow_hot a true 3.95 dB prints as 3.43 dB and passes.
     - high
     - The noise bench holds the source resistor at 290 K (dtemp) and divides the input-referred noise by 4 k 290 Rs.
     - Not built. The noise bench brings the test, a matched 3 dB resistive pad that must read 3.49 dB at 85 C and 3.01 dB at 16.85 C (row ``hootir:bench:noise``).
     - not built
   * - R9
     - An inner node of 500 ohm and 0.53 pF carrying a 5 nH, 0.28 pF, -15 ohm branch gives mu_min 3.9 from 0.5 to 15 GHz, while a kicked transient grows from 0.09 V to 1.8e5 V in 17 ns. If_c is 0.215 mA at fast_cold and 0.51 mA at slow_hot, and one If_max over-cancels by 62 % at fast_cold.
     - high
     - The stability bench also kicks node X at the maximum setting and prints ring_ratio, the late over the early ring-down envelope, which the notch_settling row of the specification judges at every corner and sample. The tool ends in an error when the setting range is empty or a root is not found within its iteration count, and it never returns its last iterate.
     - The tool's part is built. ``tests/test_bias_search.py::test_an_empty_range_ends_in_an_error_with_the_best_candidate`` and ``test_a_garbled_design_file_ends_in_an_error_with_nothing_written`` end ``hootir bias-search`` in an error with nothing written, ``tests/test_notch.py`` does the same for a loss that no current cancels, and every root of the search is bracketed with a step count. The stability bench and the planted patch that scales the setting mirror so that the maximum setting draws twice the predicted If_osc, which must fail ring_ratio while mu_min still passes, wait for the full LNA (rows ``hootir:bench:stability`` and ``hootir:fault:if_max_twice``).
     - part built
   * - R10
     - The kit applies per-instance offsets of W and L that do not shrink with area. Over 12 seeds the notch sigma is 4.2 MHz with Mn as one ng 8 instance, 0.9 MHz as eight instances and 0.26 MHz from the MIM alone, and a Pelgrom model of MIM area and Vth misses by 5 to 15 times.
     - medium
     - The tool follows the kit's statistical model term by term, applied over the instance count of the netlists that the bench simulates (``hootir mismatch``). The notch bench takes f_notch from an interpolated minimum of a fine sweep.
     - ``tests/test_mismatch.py::test_the_predicted_sigma_meets_the_monte_carlo_sigma`` holds the tool's sigma of the extracted notch (120 single-finger instances of Mn) against the zin bench's 40 samples at tt (3.475 against 3.538 MHz), and ``test_the_spread_follows_the_instance_form`` does the same on the schematic's instances, where Mn is one device of 120 fingers (7.200 against 7.84 MHz). Both hold the 90 % interval of a 40-sample sigma, tighter than the factor of 1.5. ``test_the_cf_term_by_hand`` checks the MIM term, and ``test_the_null_moves_with_if_as_ngspice_shows`` the path through If. The check that a 0.5 % change of Cf moves the printed f_notch of the LNA's notch bench as a direct .ac run shows waits for that bench (row ``hootir:bench:notch``).
     - part built
   * - R11
     - Without a cascode, Re(Zin) falls to -13.4 ohm near 1.9 GHz at tt (-24.6 ohm at fast_cold) for every If, including zero and with the notch removed, and mu_min is near -1 at every corner. Cgd of M1 (116 fF) and a node X that is inductive below the band give the Miller term its negative sign.
     - high
     - M1 is cascoded by M1c with its gate at vdd, and the tool checks that Re(Zin) stays positive from 0.5 to 15 GHz. Because the trial with the cascode reached mu_min of 1.0002 to 1.0004, the output network gets a small loss below the band that gives mu_min a margin over corners and mismatch.
     - The stage-1 part is built. ``make stage1`` (``hootir stage1``) sweeps the real part of the input impedance of the chain from 0.5 to 15 GHz on 2001 points at every corner, with the drawn notch at its maximum setting, refines every local minimum of the grid, and fails without writing its report when the least value is not positive. ``tests/test_stage1.py`` holds the check against a real part whose narrow dip between two grid points falls to -0.001 ohm (fails) and to +0.001 ohm (passes). ``tests/test_stage1_sim.py::test_least_input_resistance_against_an_ac_sweep`` holds the tool's least value at tt, with the schematic notch at its maximum setting, against an ngspice .ac sweep of the same chain (38.46 ohm at 2.895 GHz against 38.01 ohm at 2.898 GHz, within 5 %). The least value is 38.5, 32.0 and 41.0 ohm at tt, slow_hot and fast_cold, near 2.9 GHz (build/stage1/report.txt). The stability bench judges mu_min on the whole LNA (rows ``hootir:cell:stage2`` and ``irlna:spec:stability``).
     - part built
   * - R12
     - With the metal's temperature coefficient, If_c is 0.130 mA at fast_cold and 0.749 mA at slow_hot, while the loop oscillates at fast_cold near 0.35 to 0.40 mA at Q = 10 and 0.20 to 0.25 mA at Q = 14. The rule needs If_osc of at least 0.94 mA, so the tool stops and nothing builds.
     - high
     - If comes from the on-chip generator notch_bias, scaled by the binary setting nset[2:0]. The tool picks the generator's law, and the range is checked in setting units. No law alone opens the range on the first cut (at best 1.45 is needed at slow_hot against 0.63 allowed, in tt units). The tool therefore searches the law together with damping inside the loop, partial cancellation and the branch itself. Where no combination opens the range, the stability and image-rejection rows stay pending with the best range found.
     - The tool's part is built. hootir.nodex solves If_osc from the eigenvalues of the whole chain, and ``tests/test_nodex_sim.py::test_if_osc_against_a_kicked_transient`` holds it and the ring frequency at fast_cold against ngspice for the first cut's branch with the sized stage 1 (1.0576 against 0.9720 mA, within 10 %, and 4664.0 against 4668.8 MHz). ``hootir bias-search`` judges 4320 candidates of law and levers on centred branches, and 64 pass on the node X with the sized stage 1, 24 with Lf of 2 nH and 40 with Lf of 1.5 nH. The choice (a PTAT cell, the whole loss cancelled at tt, Lf of 2 nH) predicts 70.2, 20.1 and 21.4 dB of rejection at tt, slow_hot and fast_cold, and its maximum setting is 0.43 of If_osc at Q 14 cold at fast_cold (doc/notch.md, section Bias search). The cell notch_bias and its bias bench are built, and ``tests/test_bias_bench.py`` holds the bench against the law within 5 % at tt and slow_hot. The range is judged on the drawn LNA by the image_rejection row at the nominal setting and the notch_settling row at the maximum setting, which wait for the full LNA, and the interstage path and stage 2 of node X wait for their sizing (rows ``irlna:spec:image_rejection``, ``irlna:spec:notch_settling`` and ``hootir:tool:nodex_first_cut``).
     - part built
   * - R13
     - With If at each corner's If_c the null falls at 4.142 GHz at slow_hot and 4.397 GHz at fast_cold, and image rejection is 14.8 and 17.5 dB (16.8 and 21.0 dB at the best If). Counting Lf's end capacitance at the gate instead pushes If_c to 2.17 mA at slow_hot and the fast_cold supply to 8.57 mA.
     - high
     - The tool sizes the branch for the least worst-corner null error. It picks the ratio of Cf to the gate capacitance of Mn, and the inversion level of Mn, so that the MIM and MOS drifts cancel, and it reports the null error and the predicted image rejection at every corner. A trimmed Cf bank is later work.
     - The model's part is built. The bias search scales Mn and Cf at each ratio so that the nulls at the nominal setting lie evenly about the image, and ``tests/test_bias_search.py::test_the_centring_puts_the_nulls_evenly_about_the_image`` holds the middle within 0.1 MHz. The choice puts the nulls at 4250.5, 4276.6 and 4223.4 MHz. ``hootir centre`` draws the choice and centres it on its extracted null, which lies at 4259.1, 4237.5 and 4244.6 MHz, with a predicted rejection of 43.8, 20.4 and 22.5 dB, and reports the drift of each term. ``tests/test_centring.py`` checks the worst corner with unequal errors in both orders and of opposite sign, and the null just inside and just past both edges of the window. The binding row notch_null_frequency holds the extracted null to 4185 to 4315 MHz at every corner. The ratio of Cf to the gate capacitance is searched, the inversion level of Mn is not (rows ``hootir:tool:centring``, ``irlna:spec:notch_null_frequency`` and ``irlna:spec:image_rejection``).
     - part built
   * - R14
     - Lg from Ct = Cgs + Cex puts the input resonance at 4.6 to 4.9 GHz and S11 at -9.3 to -10.0 dB over the corners. The real part is 27 to 34 ohm where the formula gives 56 ohm.
     - high
     - Ls and Lg are set on the input impedance computed with Cgd of M1 and the impedance at its drain (the source of M1c). An ngspice .ac run at 5.25 GHz cross-checks that impedance.
     - Built for stage 1. ``hootir.stage1`` sets Ls and Lg on the input impedance of the whole stage, with Cgd of M1, the cascode at its drain, the spirals' loss and end capacitance and the gate resistor, and ``tests/test_stage1_sim.py::test_r14_input_impedance_against_ac`` holds it against an ngspice .ac run of the stage1 schematic at tt within 2 % of 50 ohm in the real and the imaginary part. The input_match row judges S11 of the whole LNA at every corner (row ``irlna:spec:input_match``).
     - built
   * - R15
     - The 5 nH Lf of the first cut (3 turns of 10 um TopMetal2 at 2.1 um spacing, inner opening 247 um) is 5.00 nH by the current-sheet expression and about 6 % less by a filament sum with the metal's 3 um thickness. A Cf sized on the expression puts the drawn null about 120 MHz above the image, where the passing window is about +-65 MHz.
     - high
     - L, the leads and the couplings all come from one partial-inductance sum of the drawn geometry with the metal's thickness. The current-sheet expression is the first guess of the inverse and is reported beside the sum.
     - ``tests/test_inductor.py::test_circular_loop_of_round_wire`` holds the sum within 1 % of the closed form (0.05 % found). ``test_sum_against_current_sheet`` holds the first-cut Lf at zero thickness within 3 % of the expression (4.857 against 4.999 nH, 2.84 %) and prints the two at 3 um (4.706 nH). The drawn Lf takes its d from the sum, and R4's test covers it. The null of the drawn notch against the image waits for the centring (row ``hootir:tool:centring``).
     - built
   * - R16
     - The 3 nH Lf (3 turns of 10 um TopMetal2, 2.1 um apart, d 167.5 um) carries 203.4 fF to the substrate when every edge of every turn counts at Magic's perimeter rate, although an edge that faces the next turn 2.1 um away sees that turn. The sign-off simulates the project's extraction with the model's value, so it cannot see the error, which moves the null by more than twice the passing window.
     - high
     - The capacitance comes from FastCap2 on the segments of the inductance sum, at the heights and permittivities of the kit's ITF stack, with the passivation and air above the metal as dielectric interfaces and a ground plane by images. The model file and the project's extraction take it from a fit in d, and the edge count stays in the report beside it.
     - ``tests/test_capacitance.py::test_strip_against_microstrip_in_one_dielectric`` (an 800 um strip against Hammerstad and Jensen, within 5 %) and ``test_plate_against_parallel_plate_with_edge_term`` (a 300 um plate 6 um up, within 5 %) hold the solver's units and edges. From the committed file, ``tests/test_spiral_capacitance.py`` holds the mesh refinement of Lf under 2 %, the solve between the area term and the edge count, the oxide-everywhere bound above the solve, and the turns alone against one wide strip within 10 %. Missing and garbled stack files, a layer the stack does not hold and a mesh count of zero end in errors with nothing written (``tests/test_stack.py``, ``tests/test_spiral_capacitance.py``).
     - built
   * - R17
     - Lf of 2005 um of 10 um TopMetal2 has about 2.2 ohm at DC from the kit's 11 mohm per square, against 99 ohm of reactance at 5.25 GHz, so the metal alone allows a Q near 45, and near 38 with the skin depth. A maximum setting that is safe at Q = 14 may oscillate on a better spiral.
     - high
     - If_osc is also solved at the metal's ceiling Q at -40 C and the margin there is reported, with oscillation a listed miss. A kit resistor in series with Lf joins the levers of the notch bias.
     - ``tests/test_nodex.py::test_ceiling_q_of_lf_against_a_hand_calculation`` holds the ceiling Q of the drawn 3 nH Lf at -40 C and 4.7 GHz (40.9) against a hand calculation from the drawn length, the sheet resistance and the skin depth within 10 %. The choice of the bias search reports If_osc at the ceiling at every corner, with the maximum setting at most 0.48 of it (at tt), and the loop does not oscillate there. The centred notch, with its drawn terms, rings at the ceiling 147.1 % above its maximum setting at slow_hot and 163.2 % at fast_cold, and nowhere in the tables' range at tt, so the ceiling keeps more than the 25 % of the binding cases (row ``hootir:study:stability_q``). The rppd in series with Lf is one of the search's levers, and no candidate with it passes.
     - built
   * - R18
     - At each corner's If_c the branch's null lies at 4212.9, 4309.0 and 4447.8 MHz, so a rejection of 20 dB cannot pass at fast_cold before centring, and centring then moves the maximum setting against a range only about 20 % wide.
     - high
     - The bias search centres every candidate in the model before it judges it, and every correction round solves If_osc again and fails if the range closes.
     - Every candidate is centred before it is judged (R13's test), and the committed choice is judged again in the build by ``hootir check-bias``. Every round of ``hootir centre`` solves If_osc again with the corrected chain at Q 10, at Q 14 cold and at the metal's ceiling, and ends in an error when a binding case comes within 25 % of the maximum setting. The build replays the rounds with ``hootir check-centring``.
     - built
   * - R19
     - The smaller-Lf lever, the stage spirals and the model file's fit in d all need capacitances for geometry that was never solved, and a fall-back to the edge count repeats R16.
     - high
     - Each family of width, spacing and turns in design/spiral_families.toml is solved at five openings from the least the PCell draws to the 300 um limit of the inverse and fitted by a quadratic in d. A d outside that range, or a family not solved, is an error. Each drawn spiral is solved at its own d and held to the fit within 2 %.
     - ``tests/test_spiral_capacitance.py::test_opening_above_the_solved_range_is_an_error``, ``test_opening_below_the_solved_range_is_an_error`` and ``test_family_not_solved_is_an_error`` for the lookup, ``tests/test_model_lib.py::test_family_without_solved_capacitance_is_an_error`` and ``test_opening_below_the_solved_range_is_an_error`` for the model file, ``tests/test_extraction.py::test_command_writes_nothing_on_a_bad_pin_file`` for the extraction, and ``test_drawn_solve_just_inside_and_past_the_fit_limit`` for the 2 % hold.
     - built
   * - R20
     - 15 ohm in series with Cn moved If_osc at fast_cold by half in R12, and the only stage-1 check, a positive input resistance, cannot see the loop behind the cascode.
     - high
     - Stage sizing solves If_osc and the range again on the sized node X and rebuilds the notch with the new Cn.
     - Built. The chain carries the sized stage 1, the bias search sets Cn on it and solves If_osc in every case, and ``hootir centre`` solves If_osc and the range again in every round on the drawn notch and ends in an error when the range closes. After the stage sizing the search picks Lf of 2 nH, and the drawn notch (Cn of two 26.56 um units) rings nowhere in the tables' range at Q 10, at 2.26 mA at Q 14 cold at fast_cold (setting 37.7) and at 1.67 mA at the metal's ceiling at slow_hot (setting 29.1), against a maximum near 0.74 mA (design/centring.toml, build/stage1/report.txt). The views and layout of notch are rebuilt from the new sizes, and the zin and bias benches run on them in the sign-off.
     - built
   * - R21
     - ``signoff validate`` stops with "the [[spec]] row 'notch_spread' needs a name of its own" when the project adds a row of that name, so the whole sign-off run ends in an error.
     - medium
     - The notch cell's spread is the project's row notch_null_spread on zin.f_zero_mhz, and the specification's row notch_spread stays pending until the LNA's notch bench exists.
     - ``signoff/irlna.toml`` holds the project's row notch_null_spread on zin.f_zero_mhz (40 samples, sigma, stretch, cell notch), and ``signoff run`` validates the configuration and prints 3.538 MHz for it on a68cc24. The specification's row notch_spread waits for the LNA's notch bench (row ``hootir:bench:notch``).
     - built
   * - R22
     - Three solves of Lf in pytest, one of them with every mesh count doubled, would take a quarter of an hour or more, and a hand check of the turns against a solve that holds the leads compares unlike things.
     - medium
     - The generator (``make spiral-cap``) runs the refinement, the bound and the turns alone once and commits them with the stack's sha256 and the mesh settings. The build checks that the file still belongs to the stack, the mesh counts, the families and the drawn spirals, and pytest reads it. pytest runs FastCap2 only on the strip, the plate and a small one-turn family with a coarse mesh.
     - ``tests/test_spiral_capacitance.py``: ``test_committed_file_belongs_to_this_design``, ``test_another_stack_is_stale``, ``test_other_mesh_counts_are_stale``, ``test_changed_geometry_is_stale``, ``test_changed_solids_are_stale``, ``test_stack_merged_otherwise_is_stale`` and ``test_check_command_on_changed_sizes``. The whole of ``tests/test_capacitance.py`` and ``tests/test_spiral_capacitance.py`` runs in under a minute.
     - built
   * - R23
     - A matched Co of 145 to 190 fF is about 2 kohm at 0.5 GHz and hides the drain from the output port. A 20 to 200 ohm resistor in the supply return of Lo raises mu at 0.5 GHz only from 1.00023 to 1.0004 to 1.0008, and a check of mu within 2 % cannot see a margin of 0.0005.
     - high
     - The loss sits on the port side of Co with no DC through it, an rppd of about 1 kohm from rfout to vss. The tool and ngspice are compared on mu - 1 and on 1 - abs(S22).
     - Not built. The stage-2 sizing and the mu post script bring it (rows ``hootir:cell:stage2``, ``hootir:bench:mu_post`` and ``irlna:spec:stability``).
     - not built
   * - R24
     - A 200 um M1 under its cascode, mirrored from a 7.6 um diode at 100 uA, draws 3.24 mA at fast_cold, so the two stages, the notch at its maximum and ibias take 8.07 mA. Over 40 samples at tt one diode for both stages spreads their sum by 0.27 mA (sigma), and 4 of 40 samples pass 8 mA.
     - high
     - The budget is held at fast_cold and at the worst of 40 samples at tt, each at nset = 7 with the drawn stage currents, and the bias search takes those currents in place of the design file's.
     - Not built. The bias mirror brings the two cases (rows ``hootir:cell:bias`` and ``irlna:spec:supply_current``). Until then the centring reports the notch's draw at the maximum setting against the search's budget of 1.7 mA (0.84 mA at most, doc/notch.md).
     - not built
   * - R25
     - The search's pick passes the rejection at fast_cold by 0.2 dB, inside the tool's own accepted error, because the residual at the null sets the rejection there and the R2 test accepts 1 ohm.
     - high
     - A candidate passes only with 20 dB at every corner with its null moved by 0.5 % or three sigma of the predicted spread, whichever is larger, and its net resistance moved by 1 ohm either way.
     - Not built. The search and the centring judge the rejection at the predicted null only, and the centred notch predicts 20.4 dB at slow_hot (row ``hootir:tool:search_margin``).
     - not built
   * - R26
     - The search hashed design/sizes.toml, which a later step writes from the choice, so the next build would find the choice stale. A planted fault that patches design/sizes.toml would also stop on the digest, which the sign-off counts as a crash.
     - medium
     - A committed digest covers only inputs that neither its own step nor a later one writes, and a fault's build renders the views from the patched sizes without checking the choice.
     - The choice hashes design/irlna.toml, whose first cut the search now starts from, and the spiral solves (``tests/test_bias_search.py::test_the_committed_choice_follows_from_its_inputs``). The centring's record hashes design/irlna.toml, the choice and the spiral solves, and design/sizes.toml is written from the record and checked against it (``tests/test_centring.py::test_the_check_finds_edited_sizes``). The fault builds wait for the image_rejection row (rows ``hootir:fault:double_cf`` and ``hootir:fault:half_mn``).
     - part built
   * - R27
     - Stage 1 with its match gave 2.0 to 2.4 dB in the first review's deck, while the chain gives 4.12 dB at tt, so a right noise bench would miss a stage-1 sum by 2 dB.
     - medium
     - The noise bench is compared with a Friis sum of stage 1, the notch at node X and stage 2, or with the chain's adjoint noise.
     - Not built. The noise bench brings it (row ``hootir:bench:noise``).
     - not built
   * - R28
     - A copy of the deck without the factor of 2 was to stand for the .ac check's planted case, which is not a patch applied to a copy and does not say that it is a deliberate test bug.
     - medium
     - The case is a patch under tests/faults/ that the test applies to a copy of the deck.
     - Not built. The .ac check of the sp bench brings it (row ``hootir:bench:sp_ac_check``).
     - not built
   * - S1
     - A loop at -8 ohm net grows from a 10 mV kick to a 300 mV limit cycle in 8 ns. Both windows then read 300 mV and the ratio is 1.00, which meets the limit (ratios of 1.0003 and 1.00001 in the study `Ring-down ratio of a limit cycle <studies/ring_ratio_limit_cycle.md>`__).
     - high
     - The kick is small enough that both windows stay small-signal, and the early window opens after the fast modes have died. The bench prints a failing ratio whenever the late envelope exceeds a stated small absolute level.
     - Not built. The stability bench builds the rule and its test (row ``hootir:bench:stability``).
     - not built
   * - S2
     - The cancelling If of the bare branch at fast_cold falls from 0.251 mA to 0.14 mA between Q = 10 and Q = 14, and cold metal has less resistance still, so a 20 % margin on If_osc at Q = 10 is used up. The study `Bare notch branch against spiral Q and lead inductance <studies/notch_branch_q.md>`__ shows the fall of 44 % in its section Spiral Q.
     - high
     - If_osc is solved also at Q = 14 with the spiral resistance scaled to the cold corner by the metal's temperature coefficient, and the maximum setting is set from the least If_osc.
     - The spiral resistance carries the DC temperature coefficient of TopMetal2 (3800 ppm/K) in hootir.inductor and in the model file. ``tests/test_inductor.py::test_resistance_at`` and ``tests/test_model_lib.py::test_series_resistance_follows_the_metal`` hold it at -40 C and 85 C against hand values. Solving If_osc at both Q waits for the notch equations step, and the stability bench with spirals better than Q = 10 is a study (rows ``hootir:tool:notch_solve`` and ``hootir:study:stability_q``).
     - part built
   * - S3
     - A lead of 0.2 nH in the Lf branch moves the null about 80 MHz down and leaves the interstage rejection near 17 dB, while every simulated view shows a null at 4.25 GHz. The study `Bare notch branch against spiral Q and lead inductance <studies/notch_branch_q.md>`__ shows the move in its section Lead inductance.
     - high
     - Each spiral's leads and ground returns count in its L and R, from the drawn geometry, in sizing and extraction alike.
     - The sum takes every lead that the PCell draws, and ``tests/test_inductor.py::test_outside_leads_join_the_pins`` adds leads drawn outside it. The project's extraction of notch writes its outside leads (1.43 pH for the drawn 2 nH Lf) on the inductor2 line, which the model adds to L (``tests/test_extraction.py::test_command_adds_the_outside_leads`` and ``tests/test_model_lib.py::test_outside_lead_joins_the_series_branch``). The sizing's count of leads and the ground returns wait for the stage cells (row ``hootir:tool:inductor``).
     - part built
   * - S4
     - The sp bench runs at If_c (0.215 mA at fast_cold), while If_max must reach 0.51 mA, so a sample at 7.8 mA in the bench draws over 8.09 mA at an allowed setting. This rests on reasoning, because no sp bench exists yet.
     - high
     - Every bench states its setting of nset, and idd_ma comes from its own operating point at the maximum setting (nset = 7).
     - Not built. The sp bench builds the rule and its test (row ``hootir:bench:sp``).
     - not built

Known misses
------------

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Test
     - What it shows
     - Why it stays in
   * - ``tests/test_form.py::test_extraction_keeps_schematic_form``
     - Magic's extraction of notch_core holds Mn as 120 single-finger instances with drawn diffusion areas, Mr as 2 and Mt as 16. The schematic and the plan's device form hold one instance with ng fingers.
     - The simulated netlist does not carry the chosen form, so R3 is open for notch_core. The test is marked as an expected failure (xfail, strict) and stands in signoff/pending as ``hootir:form:notch_core``.
   * - ``tests/test_notch.py::test_r3_extracted_core_against_the_branch_model``
     - At tt and the tool's If_c of 0.4330 mA, the extracted notch_core with the spiral model puts the null at 4322.0 MHz and +1.19 ohm, where the branch model puts it at 4658.2 MHz and 0 ohm. The limit is 20 MHz and 1 ohm.
     - The extraction's 120 single-finger instances of Mn each carry the model's fixed capacitance, and the wiring adds about 69 fF at the gate. The centring sizes the drawn notch against this (R2). The test is marked as an expected failure (xfail, strict) and stands in signoff/pending as ``hootir:form:notch_core``.
   * - ``tests/test_generator.py::test_ptat_ratio_by_hand``
     - The PTAT cell of the generator, with the plain PMOS mirror that notch_bias draws, gives 0.994 at slow_hot and 0.938 at fast_cold of its current at tt, where kT/q ln K over R gives 1.074 and 0.870.
     - At 1.08 V the drain of Mb sits lower than that of Ma, so the cell follows the supply as much as the temperature. The law models the drawn mirror and the bias bench agrees with it within 0.7 %, so the search judged the cell as drawn. A mirror that holds both drains together is not drawn. The test is marked as an expected failure (xfail, strict) and stands in signoff/pending as ``hootir:miss:ptat_law``.
