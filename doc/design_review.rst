Design review
=============

Each row is a case in which the design or its checks, as first written, would have built a cell or a check that fails or passes wrongly. The table gives the failing case, its severity, the fix, and the test, run or pending row that covers it. A pending row is in ``signoff/pending``. A figure in the table comes from a test of ``make test`` or a run named in the row. A case whose bench is not built yet is stated without figures, and its bench must carry it.

Findings on the design
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The bare pole at X and Y ("CMOS variable transconductance circuit with constant bandwidth", section "Operation of linear transconductor") leaves out the output pole and the wiring at X and Y, so a prediction from it reads high. The wiring alone lowers the bandwidth of the extracted cell by 27 to 29 % against the schematic at every corner (``signoff run`` in ``doc/transconductor.md``), more than the 20 % of the prediction row.
     - high
     - Predict the -3 dB point of two poles, X with its wiring and the output node, and keep the bare pole as its own column.
     - bw_prediction row of ``signoff run`` at every corner (3.4 % to 6.3 %, where the bare pole reads 60 % to 64 % high, ``doc/prediction.md``); tests ``predict_committed_bandwidth_hand``, ``predict_poles_node_weights`` and ``predict_weights_simulated``
   * - R2
     - The kit's xschemrc writes the cell's ``.subckt`` line as a comment, so LVS and extraction find no ports, and setting ``top_is_subckt`` in the project wraps every bench.
     - high
     - Netlist the cell alone with ``top_is_subckt`` set and the benches without it.
     - tests ``netlist_cell_subckt`` and ``netlist_benches_top_level``, and the lvs check of ``signoff run``
   * - R3
     - Widening the input pair four times doubles the gain from the input to X and Y, and Gm with it, while THD at mid VC can stay under the 1 % row, so a fault meant for the thd row may pass it. On the patched copy the thd bench read 0.54 % to 1.12 % after extraction, over 1 % at tt_m40, ss_m40 and ff_m40 only (``doc/transconductor.md``).
     - high
     - Two fault entries, one caught by the thd row and one by gm_prediction, each run on a patched copy at every corner before it lands.
     - fault ``k3k5_gm``, caught by gm_prediction at every corner (41.0 % to 46.5 % on the patched copy, ``doc/prediction.md``); fault ``k3k5_thd``, caught by the thd row at the three cold corners
   * - R4
     - An input pair of 1.5/1 um, as first sketched, leaves M12 out of saturation. In the sized cell with M3 and M4 at 1.5/1 um, M12 reads -0.141 V of Vsd over Vdsat at tt and 27 C (test ``op_first_sketch_pair``), so any figure of such a cell comes from outside its headroom.
     - medium
     - Hand sizes that meet every line of the headroom budget at every corner and both ends of VC.
     - ``make margins``, table in ``doc/transconductor.md``, tests ``op_m12_hand``, ``op_tail_both_orders`` and ``op_first_sketch_pair``
   * - R5
     - M1 and M2 at 1.4/1 um draw 535 uA at ff and -40 C with VC from 1.3 V to 1.9 V (test ``op_first_sketch_output_pair``), above the 500 uA supply row, and a narrower VC range that meets the current leaves the tuning ratio at its limit.
     - medium
     - Keep the VC range, choose L1 for the ratio at the cold corners and k1 for the supply, and check both at every corner.
     - gm_tuning_ratio row of ``signoff run`` at every corner; test ``op_first_sketch_output_pair``; pending ``transconductor:spec:supply_current`` for the supply bench
   * - R6
     - With the M6/M7-to-M11 link open, the response never falls by 3 dB, so a search that prints the top of the sweep passes the dead cell, and a sign check that stops the bench voids the fault.
     - medium
     - Print the bottom of the sweep when nothing falls by 3 dB or Gm is under a floor, and hold the sign with a goal.
     - tests ``tune_no_fall``, ``tune_under_floor``, ``tune_swapped_inputs`` and ``post_dead_cell``, goal ``tune.gm_sign``, faults ``link_ratio`` and ``link_gm``
   * - R7
     - A corrupted-table test that edits one value is always stopped by the checksum, so removing any other refusal leaves it passing.
     - medium
     - One case for each refusal with a fresh checksum, asserting the file, line and reason.
     - one ``reader_*`` test of ``tests/reader.test`` for each refusal. Each of the first nineteen failed when its own refusal was taken out of a copy of the reader, and ``reader_vgs_repeats`` is row D5
   * - R8
     - The model's pole(V0) has one point per corner, a V0 pin that draws no current leaves the bias source alone on its node, and an inverted output passes a magnitude test.
     - medium
     - Sweep the bias in predict, give the V0 branch the law of M0, and compare signed Gm and phase with the cell.
     - bias sweep of ``umami-gm predict`` at 0.5, 1 and 2 times I0 (test ``predict_run_two_corners``); pending ``umami:model`` for the rest
   * - R9
     - A LEF written by Magic to the committed path is compared with itself in CI.
     - medium
     - Build every view under ``build/`` and compare the committed copy with it.
     - pending ``umami:views``

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Square quadrature clocks into two ideal cells with R = 1.8 and a 0.32 ns load give phases of 4.3 to 11.5 degrees for codes 0 to 7 and 90.0 to 90.7 degrees for codes 8 to 15. Every step is positive, so pi_monotonic reads 1, yet one step is 78.5 degrees against a mean of 5.8.
     - high
     - Drive the bench with quadrature sines of 0.4 V peak-to-peak differential at 25 MHz, and hold the largest step over the mean step at 2 or less with a binding goal.
     - tests ``interp_sine_even_steps`` and ``interp_square_caught_by_step_ratio``; rule in ``doc/interpolator.md``; pending ``umami:interp_step_ratio``
   * - S1
     - ``signoff extract`` of the sized cell keeps the case of the ports (OUTP, OUTP__label4xn0) but writes internal nets in lower case and in pieces (x, x__a_n5494_172n3). No capacitor of that extraction names X, Y, S1 or S2 in the schematic's case, so a wiring sum on those names finds 0 fF on X where the layout carries 12.571 fF, and the bandwidth prediction misses by the whole wiring with a wrong cause.
     - high
     - Match net names without regard to case over every NET__* piece, stop with the file and net when X, Y, S1, S2, OUTP or OUTN has no capacitor, test on a trimmed real extraction and hold the total to the wiring that signoff reports.
     - tests ``predict_wiring_hand``, ``predict_wiring_any_case``, ``predict_wiring_missing_net`` and ``predict_wiring_total_signoff`` (138.206 fF against signoff's 138.2059 fF); bw_prediction row of ``signoff run``
   * - S5
     - A rebuilt value of 1.2346e-05 against a stored 1.2345e-05 is 8e-5 relative, inside the 1e-3 of the comparison, but the data checksum of the two files differs, so a comparison that holds the checksum fails on every machine whose last digits differ. A fit error moves by nearly 1 % relative for one flipped digit.
     - medium
     - ``umami-gm compare`` leaves the data checksum out (the reader checks each file against its own rows) and holds the fit error to 1e-3 absolute.
     - tests ``compare_fifth_digit``, ``compare_checksum_differs``, ``compare_relative_fails``, ``compare_fit_error_fails`` and ``compare_fit_error_passes``; ``make compare-tables`` in CI
   * - S2
     - At ff and 125 C the hand-sized cell, with VC from 1.3 V to 1.9 V and M1 at 2/2 um, reads a tuning ratio of 1.607 on the tune bench (schematic, 24 December 2026), under the 1.68 guard band, so a sizer that keeps the range and stops on the guard band cannot finish. A bare M1 drawn with the tables' 4 um fingers reads 1.796 from 1.2 V to 1.8 V at Vds = 3 V (test ``size_finger_width_ratio``) against 1.712 for the sized cell on the tune bench, so a check on the bare device passes where the cell may fail.
     - high
     - The sizer lowers the VC range in steps, never narrowing it, and sizes the tails with it. It computes the ratio of the cell from the gm columns at the cell's own nodes (X = VC + Vgs5 - Vgs6, M1 at its own Vds), and only a broken line or limit stops it. The committed cell sits at 1.2 V to 1.8 V with M1 at 2/2 um and reads 1.712 at ff_125 after extraction.
     - tests ``size_ratio_against_bench`` and ``size_finger_width_ratio``; gm_tuning_ratio row of ``signoff run``; ``doc/sizing.md``
   * - S3
     - A sizer that writes into ``xschem/transconductor.sch`` in CI makes ``[[rebuilt]]`` compare the schematic with itself, so a width typed in by hand is overwritten in CI, the netlist is made from the sizer's cell, and the hand edit stays committed unchecked.
     - medium
     - ``umami-gm size`` writes only under ``build/design/``, ``umami-gm size --install`` copies its outputs over the sources and CI never calls it, and ``[[rebuilt]]`` holds the committed schematics, sizes and report to the ones built.
     - fault ``hand_width`` (caught by rebuilt in ``signoff run``); tests ``size_output_equals_committed`` and ``size_supply_limit_stops``

Review of the interpolator rules
--------------------------------

The clock and step-ratio rules of ``doc/interpolator.md`` add to the design, so before they landed a search for cases that they fail was run on them, apart from their writing. Its cases are below. The figures are those that the named tests of ``make test`` print on ``tests/cases/interp_clocks.spice``, two ideal cells with R = 1.8 into a 0.32 ns load at 25 MHz. V4, V7 and V8 are gaps in the wording of the rules and carry no figure. The interpolator bench must carry each case when it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A sine bench passes a system whose clocks are square. Trapezoid clocks give a largest-over-mean step of 1.22 with 10 ns edges and 13.15 with 1 ns edges.
     - high
     - The datasheet states that the inputs must be sines, and the bench drives the waveform the system delivers; square clocks need an edge-shaping stage in the block.
     - test ``interp_trapezoid_edges``; rule 1 of ``doc/interpolator.md``; pending ``umami:interp_step_ratio``
   * - V2
     - 0.4 V peak-to-peak lies near the full-switching edge of a pair that steers fully at 0.2 V. With square-law cells of that kind, 0.2 V peak gives a step ratio of 1.13 and 0.3 V peak gives 4.99.
     - high
     - Run the bench also at 0.5 and 1.5 times the amplitude, and state the range in the datasheet.
     - test ``interp_amplitude_near_full_switching``; rule 2; pending ``umami:interp_step_ratio``
   * - V3
     - In a plain ngspice code sweep, ``alterparam`` and ``reset`` draw new agauss values at each reset, and the Gm factor of cell A spreads over 0.063 across the codes. A 2 % Gm mismatch with seed 3 then gives a step of -0.45 degrees, and monotonic reads 0 on a good design. With ``setseed`` before each reset the draw holds and every step is positive.
     - high
     - signoff keeps a run's mismatch across ``alterparam`` and ``reset``, so the bench sweeps the codes in one run; any own run calls ``setseed`` before each reset and prints one mismatch parameter per code.
     - tests ``interp_mismatch_redrawn_at_reset`` and ``interp_mismatch_held_by_setseed``; rule 3; pending ``umami:interp_step_ratio``
   * - V4
     - The sign of the phase and which cell code 0 favours were undefined, so two correct benches could disagree in sign.
     - medium
     - VQ = sin(wt - 90 degrees), code 0 makes cell A strongest, phase = (t_out - t_in) f 360 modulo 360.
     - rule 4
   * - V5
     - A ratio has no scale. R = 1.01 spans 0.570 degrees with a step ratio of 1.02 and passes.
     - medium
     - A goal holds the span at 18.9 degrees or more, the span of the least ratio that the specification allows.
     - test ``interp_span_gives_scale``; rule 5; pending ``umami:interp_step_ratio``
   * - V6
     - With no bound on the transient step, the measured phase depends on the step. A maximum step of 10 ns reads several crossings a period away, and the largest DNL is 75.7 against 0.0003 at 40 ps.
     - medium
     - Maximum step T/1000, 40 ps at 25 MHz.
     - test ``interp_time_step_moves_dnl``; rule 7
   * - V7
     - A zero or negative mean step makes the ratio undefined or negative, and a negative ratio passes a bound of 2 or less. A code that nearly repeats its neighbour also passes the bound.
     - low
     - step_ratio fails unless every step and the mean are above zero; the least step over the mean is held at 0.5 or more.
     - rule 6; pending ``umami:interp_step_ratio``
   * - V8
     - Crossing times printed with six significant digits lose the phase of a small step.
     - low
     - Take t_out - t_in inside ngspice.
     - rule 4
   * - V9
     - A span of 29 degrees at R = 1.8, as first written, is a slip. atan(1.8) - atan(1/1.8) is 31.9 degrees, and the sine case reads 31.89.
     - low
     - ``doc/interpolator.md`` uses 31.9 degrees.
     - test ``interp_sine_even_steps``

The search also tried cases that held up and are not listed (wrap-around of the phase past 360 degrees, counting of rising crossings, a pole common to both cells, an input offset). The step-ratio goal catches the square case with a ratio of 13.6 (test ``interp_square_caught_by_step_ratio``).

Review of the finished layout
-----------------------------

The matched placement, the rings, the shield and the layout proof were read against the sizes that the sizer writes before they were drawn. Its cases are below. A case whose part is not drawn yet stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The sizer gives M1 and M2 2 fingers each, M3 and M4 6, M9 and M10 12 and M11 and M12 6. A one-row ABBA is its own mirror image, so in M3 and M4 X gets four drain strips and Y three, and in M1 and M2 OUTP gets both end drains and OUTN the middle one. A row M9 M0 M10 maps S1 onto S2 but puts the centroids of M9 and M10 about 25 um apart, and M9 M10 M0 M10 M9 centres them but maps S1 onto itself. Either the centroid proof or the matching of X with Y and OUTP with OUTN fails on the clean cell.
     - high
     - Every matched group is drawn in two rows, the upper the mirror image of the lower about x = 0, with half of each device's fingers in each (M1 M2 over M2 M1 beside the quad, M5 M6 M7 M8 over M8 M7 M6 M5, M3 M4 over M4 M3, M9 M0 M10 over M10 M0 M9, M11 M12 over M12 M11 beside the input pair). Within the lower row the right-hand device of each pair is a flipped copy of its twin. INP and INN, and OUTP and OUTN, sit at mirror positions.
     - ``make check-layout`` in CI (every centroid within 0.01 um, every row mirrored on the eleven drawn layers below Metal4, a dummy at both ends of every row); tests ``proof_built_cell``, ``proof_centroid_past_tolerance``, ``proof_mirror_every_layer`` and ``proof_dummy_missing``
   * - L2
     - A two-pole fit of the sized cell's extraction puts 46 to 50 fF on X. With exactly 5 fF of wiring on X and on S1, and 2.4 to 5.4 fF on the outputs, the fit gives 295 to 300 MHz at ss and 125 C against 338 MHz on the schematic, an 11 to 13 % loss, so a 10 % target fails while every per-net target holds, and the 50 MHz row would pass a 25 % loss.
     - high
     - The budget of X and Y at most 3.5 fF and S1 and S2 at most 4 fF is out of reach. The devices and their straps alone carry 10.26 fF on X and 13.86 fF on S1 before any route (``make wiring-floor`` on the layout of commit f8443ba), and four routing attempts did not improve on 21.56 fF (``doc/layout.md``). A goal bounds ``transconductor.wiring_fF`` at 207.9 fF, the wiring of the finished cell (188.974 fF, with the rings and the shield) plus 10 %, and predict prints the wiring of each net.
     - pending row ``umami:wiring_budget`` with the best figures; the goal of ``signoff run``; tests ``floor_hand_sum``, ``floor_bad_input`` and ``floor_built_mirror``
   * - L3
     - The specification asks for LU.b and the wide-line spacing to be measured by a script of the project's own as well. The changed plan dropped ``rules/latchup.py`` and ``rules/wide_metal.py``, while ``signoff/pending`` still listed both with nothing to close them. The Metal3 cover of the shield is over 1 um wide, so its neighbours need 0.24 um over a run above 1 um.
     - medium
     - Both scripts are kept as a second measure beside the kit's deck, run by ``make check-rules`` in CI, with cases just inside and just outside each figure and violating cases compared with the deck's report. The deck's LU.b is more lenient than the rule's words in three cases, which stay as listed misses.
     - ``make check-rules`` in CI (worst LU.b distance 3.925 um; least wide-line margin 0.010 um on Metal2 and Metal3); tests of ``tests/latchup.test`` and ``tests/wide_metal.test``
   * - L4
     - "VSS metal on both sides" names no distance. The quad's end dummies have their gates on VSS about a finger pitch from VC, so a 0.21 um cut in a shield line there still finds VSS on that side. With fingers of M6 and M7 in both quad rows, VC runs between the rows, and an exemption drawn as a device's box covers that run unshielded.
     - high
     - Every edge of VC's Metal2 faces VSS Metal2 within 0.3 um along its whole length, measured perpendicular to the edge by region booleans in exact arithmetic, and VSS Metal3 covers VC grown by 0.3 um. Only the gate-contact boxes of the M6 and M7 fingers (their count held to ng in the netlist) and the pin box are exempt, and the last 0.3 um of an edge at a concave corner.
     - ``make check-layout`` in CI; fault ``shield`` (a 0.21 um cut, 0.210 um uncovered); tests of ``tests/layout_proof.test`` on the small layouts of ``tests/cases/proof_cases.py`` (a shield line at 0.3 um passes and at 0.305 um fails, a 0.21 um cut beside a VSS-gated dummy 1.0 um from VC fails, a cut in the cover fails, a run between rows without shield fails)
   * - L5
     - The kit's model gives an even-finger device ad = 0.19 um times W, while a finger whose drain ends its chain is drawn with about 0.34 um times W. In the two-row quad AD5 goes from 1.52 to 2.72 um2, and the extracted X carries the difference, which predict, taking its device capacitances from the schematic's operating point, did not see. The bandwidth error after extraction read +5.0 % to +5.6 % in the ``signoff run`` of commit f8443ba.
     - medium
     - predict reads as, ad, ps and pd of every finger from the extracted netlist, sums them per device (a finger whose drain and source run the other way counted with its areas swapped, dummies left out) and gives the totals to the device lines of its own copy of the cell. The bandwidth without wiring keeps the schematic's areas.
     - tests ``predict_areas_hand``, ``predict_areas_swapped_both_orders`` and ``predict_drawn_cdb5_hand`` (the move of Cdb5 with 1 pF more drain area against a hand calculation from the kit's junction parameters); the bw_prediction row of ``signoff run``

Slips that passed the first checks
----------------------------------

Each case below is a single slip planted in a copy of the sources that passed ``make test``, ``make netlists layout`` and ``signoff run`` as they stood at the time. Each is now caught by ``make test`` on a copy with that slip. Row S4 keeps the number that the same case has among the findings on the architecture.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - M2 widened alone from 2 um to 4 um passes LVS, because schematic and layout agree, and every tune row. Gm reads high and the output currents differ by 66 % at zero input.
     - high
     - Check that each matched group of the cell netlist has equal model, w, l, ng and m. Print the output imbalance at zero input from the operating-point bench. The layout script refuses an unmatched netlist.
     - tests ``netlist_matched_cell``, ``netlist_matched_width``, ``netlist_matched_length``, ``netlist_matched_fingers``, ``op_imbalance_clean``, ``op_imbalance_m2_wide``, ``op_imbalance_m1_wide`` and ``layout_unmatched_refused``
   * - S4
     - M6 and M7 at 4 um against 8 um for M5 and M8 keep each pair equal inside and pass LVS and every tune row, while X no longer sits at VC. At ss and 125 C the M9 and M10 margin falls from 0.063 V to -0.033 V.
     - high
     - M5 to M8 form one matched group, and a case with M6 and M7 halved must fail.
     - tests ``netlist_matched_halved``, ``netlist_matched_first_odd`` and ``op_m6m7_halved_ss_125``
   * - D2
     - With ``.temp`` dropped from the margins script, every corner runs at 27 C and the margins table is wrong, while every test passes.
     - medium
     - Run the margins script at two corners of different temperature in a test, and check that the supply current falls and the M1 overdrive rises with temperature.
     - test ``margins_temperature_sense``
   * - D3
     - ``vecmax`` in place of ``vecmin`` in the sign figure of the tune bench passes every test, because no stand-in cell changes sign inside the VC range.
     - medium
     - Two stand-in cells whose Gm changes sign inside the range, one in each direction, must read ``gm_sign = -1``.
     - tests ``tune_standin_sign_change`` and ``tune_standin_sign_change_mirror``
   * - D4
     - A failed ``make layout`` left the GDS of the failed run in place, and a later ``signoff run`` judged that stale file. Magic also exits with status 0 after an error outside a ``catch``.
     - medium
     - The Makefile deletes a target whose recipe fails (``.DELETE_ON_ERROR``), removes the GDS before Magic runs and fails unless Magic writes a new one.
     - tests ``make_failed_marker_leaves_no_gds`` and ``make_failed_layout_leaves_no_gds``
   * - D5
     - ``<`` in place of ``<=`` in the rising-Vgs check of the table reader lets a table with a repeated Vgs through, and every test passed, because the only case of a Vgs that does not rise had it fall.
     - low
     - A second case repeats a Vgs.
     - test ``reader_vgs_repeats``
   * - D6
     - A table deck that loses its ``.temp`` line, or loads ``mos_tt`` at every corner, passes ``make test``, because the rebuild test ran tt_27 alone. Only the comparison of ``make compare-tables`` in CI caught it, and a table stored from such a run would pass every test.
     - medium
     - The rebuild test runs ff_m40 beside tt_27, and a test holds the stored fit to the sense of temperature and process (Vth and k' fall with temperature, Vth rises from ff to ss).
     - tests ``tables_rebuild_two_corners`` and ``tables_corner_sense``
   * - D7
     - Slips planted in copies of the prediction code passed its first tests: a negative capacitor taken into the wiring, ``.PARAM`` in upper case refused, the fifth VC point left out of the post script's comparison, one ngspice run more than the job limit, a failed run reported as finished, an unknown corner read from a prediction, a floor of 1 fF on ``cgd1_ff`` in the comparison, and ``1E-15`` or ``2.2meg`` refused by the SPICE number reader.
     - medium
     - A test for each, and a comparison test that moves every number of a row by 2e-3 in turn.
     - tests ``predict_wiring_negative_value``, ``predict_conditions_upper_case``, ``post_last_point``, ``jobs_limit_held``, ``jobs_failed_run``, ``predict_reader_corner``, ``predict_compare_every_column`` and ``netlist_spice_value``; each fails with its slip
   * - D8
     - In the layout script the Metal3 gate strap started at ``$column0 + 0.1`` instead of ``$column0 - 0.1``. DRC, LVS and ``rebuilt`` passed, 13 strap shapes changed and the extracted wiring moved from 138.21 to 138.05 fF, and no test noticed, because no test read the drawn layout.
     - medium
     - The layout proof compares the rows of every group shape by shape, and the slip shortens each strap on its left end in both rows, which a mirror image cannot do.
     - test ``proof_gate_strap_slip``, which plants the slip in a copy of the present script and finds the quad's Metal3 rows unmirrored
   * - D9
     - 35 single slips planted in copies of the layout script, the groups, the router and the layout proof of commit 7deae81 left 13 survivors in ``make layout``, ``make check-layout``, the layout, route and proof tests, and DRC and LVS: the PMOS rows drawn 0.62 um taller, pin labels at the inner ends of their trunks, OUTN taken from the upper quad row, every trunk hull stretched to the left cell edge, a band with no centred group taken, the right-hand clusters of a band in the wrong order, the left-on-a-tie rule of the columns and the lower-on-a-tie rule of the trunks, a link window taken over the union of its hulls, the dummy size check passing a dummy of the wrong width (two ways), and the mirror proof leaving out the end dummies. The thirteenth, a trunk end drawn 0.3 um shorter, lies under its via pad and leaves the GDS unchanged, so it needs no test. The same review found that the column router refused a column exactly one pitch to the left in floating point and took it to the right.
     - medium
     - A test for each. The proof also checks that each signal pin lies within 0.5 um of a side edge and that Metal4 stays one tie bar inside the tie frame, and prints the Activ frame, which a test holds to a hand sum of the rows. The column router compares with a margin of 1e-9 um. Several Metal4 columns moved with it, and the wiring of X fell from 22.5 fF to 21.6 fF.
     - tests ``proof_frame_hand_sum``, ``proof_pin_at_edge``, ``layout_pin_pairs``, ``proof_routing_inside_frame``, ``layout_band_slots``, ``route_column_tie_left``, ``route_trunk_tie_lower``, ``route_link_window_overlap``, ``proof_dummy_wrong_size`` and ``proof_mirror_takes_dummies``; each fails with its slip

Other findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A first description of the cell counted fourteen transistors, while its device table names thirteen (M0 to M12). A check for fourteen would fail a correct cell.
     - low
     - The cell has the thirteen devices of the table.
     - lvs check of ``signoff run`` (13 devices and 8 ports match)
   * - P2
     - Magic writes a ThickGateOx shape for each device, and the rows lie too far apart for them to merge, so the cell had two thick-oxide markers.
     - low
     - ``layout/thick_oxide.py`` adds one marker over them all and fails unless the merged marker is one polygon.
     - tests ``marker_two_become_one``, ``marker_none_fails``, ``marker_missing_file_fails``, ``marker_garbled_file_fails``
   * - P3
     - The router counted a trunk height exactly one pitch from a placed trunk as a clash, because k times the pitch falls just under it in floating point. A trunk then took a height farther from its terminals than needed.
     - low
     - Compare trunk heights by track number. The trunks of the cell moved, and the ``signoff run`` of the CI run in ``doc/ci_time.md`` is clean in DRC and LVS on the new layout.
     - test ``route_trunk_nearest_free``
   * - P4
     - When no ngspice process of ``umami-gm tables`` could be started, the runner marked every run failed before it waited for the next finished run, which never came, so the command waited for ever instead of stopping.
     - medium
     - Wait only while no finished run is left to report, and keep the reason of a failed start as the run's log.
     - test ``tables_start_failure`` (it fails on the earlier runner)
   * - P5
     - The tie bars cross at the corners of the substrate and n-well rings, and each bar set its contacts back only 0.35 um from its ends. With the rows of the sized cell, the first cut of a horizontal bar fell 0.16 um from the last cut of a side bar, and the DRC deck of the PDK found 22 Cnt.b violations (0.18 um).
     - medium
     - Horizontal tie bars set their contacts back 0.56 um from their ends, clear of the side bars' cuts.
     - drc check of ``signoff run``, no violation on the sized cell
   * - P6
     - ngspice writes notes of its gmin stepping on stderr in the operating points of five corners (all but tt_27 and ss_125). The job runner took stderr into the same pipe as the printed figures, and in a slip run without ``num_threads=1`` a note landed inside the line ``bias2_m3_gm = ...`` at ff_125, so that figure could not be read.
     - medium
     - The job runner and the bench runner write stderr to ``ngspice.err`` beside ``ngspice.out``.
     - tests ``predict_run_two_corners`` (ff_125) and ``jobs_failed_run``
   * - P7
     - The route test ``route_columns_order`` appended to a variable that it never cleared, and a new test topic that ran before it set a variable of the same name, so the clean-clone CI run of commit e47a923 failed on a correct router.
     - low
     - The route test clears its list first, and the new topic uses another name.
     - ``make test`` in the CI run of ``doc/ci_time.md``

Review of the Gm prediction
---------------------------

The Gm prediction changed from the square-law fit of the device tables with gm3/gm5 to a law laid through M1's own drain current at both ends of the VC range with the gain to X of the half circuit (``doc/prediction.md``). Before it landed, the change was searched for cases that it gets wrong, apart from its writing, with the tune bench after extraction at every corner, AC runs of the schematic reading the gain to X at every corner, VC point and bias, and predict run on other VC ranges. G1 was found while the gain to X was checked against an AC run, before the search.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - PSP has no operating-point output ``gmbs``. ngspice said Error on stderr and left the deck's one vector ``value`` as it was, so the figure of gmb5 printed gm5, and gX read 0.66085 at tt_27 and VC = 1.2 V against 0.65575 from an AC run of the schematic.
     - high
     - The output is ``gmb``. Each figure has a vector of its own, so a failed one prints no number, and a run whose stderr holds a line starting with Error fails.
     - tests ``predict_ngspice_error_fails``, ``predict_ngspice_said_error`` and ``predict_x_gain_simulated``
   * - G2
     - Nothing checks the law between its two points. With the bench's VC range at 0.9 V to 1.5 V the law misses M1's current by 4.7 % in the middle and predict wrote a Gm 8.2 % high at ss_m40 without complaint; at 0.6 V to 1.8 V, from 14 nA at the bottom, 245 % high.
     - medium
     - predict stops when the law misses the current at any VC point by more than 1 % (0.49 % on the present range).
     - tests ``predict_fit_miss_both_orders`` and ``predict_fit_miss_limit``
   * - G3
     - The 5 % aimed at is held by nothing: the gm_prediction row stays at 20 %, so the old trend of up to 9.3 % could come back unseen.
     - medium
     - Stretch row gm_prediction_close at 5 % with a goal in ``signoff/transconductor.toml``.
     - goals check of ``signoff run``
   * - G4
     - Currents that barely rise, or leakage, pass the rising-current check: 20 and 20.0001 uA give Vth1 = -240000 V, and 1 and 2 fA give Vth1 = -0.25 V.
     - low
     - The law is refused when it puts Vth1 outside 0 to the bottom of the VC range.
     - test ``predict_chord_refusals``
   * - G5
     - A cell that is off breaks gX: with M5 off the run stopped on a bare Tcl error naming no corner, and with M6 nearly off gX = 500 was taken.
     - low
     - gX is refused, with the corner and point, when gm of M3, M5 or M6 is not above 0 or gX lies outside 0.8 to 1.02 times gm3/gm5.
     - test ``predict_x_gain_refusals``
   * - G6
     - The loop of ``predict_x_gain_hand`` that shows each conductance lowering gX kept the conductances of the steps before, so a gX that took gds5 with the wrong sign and left out gds9 passed it.
     - low
     - Each step starts from the ideal conductances. The literal case of the same test also catches that slip.
     - test ``predict_x_gain_hand``
   * - G7
     - ``doc/prediction.md`` gave the whole remaining error to the square law and called gX equal to gm3/gm5 with equal body effects alone. X follows VC with a slope a little under one, so a law fitted against VC reads gm1 slightly low, and gX equals gm3/gm5 only with gm5 equal to gm6 as well.
     - low
     - Both statements reworded.
     - ``doc/prediction.md``
   * - G8
     - ``predict_chord_hand`` worked two typed-in currents, which would stay as they are after a new prediction is installed while its comment names the committed file.
     - low
     - The test reads the two currents of tt_27 from the committed prediction and fails when they are no longer the ones worked by hand.
     - test ``predict_chord_hand``
   * - G9
     - No test compares ``id1_ua`` with a second simulation.
     - low
     - None: a current off by a factor moves k1 and the predicted Gm with it, which the gm_prediction rows hold to the tune bench at every corner, and a current that does not rise is refused.
     - gm_prediction and gm_prediction_close rows of ``signoff run``
