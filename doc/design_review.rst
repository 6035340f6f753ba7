Design review
=============

Each finding below is a case in which the plan, as first written, would have built a cell or a check that fails or passes wrongly. The table gives the failing case, its severity, the fix, and the test, run or pending row that covers it. A pending row is in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The bare pole of eq. 5 read 24 to 28 % above the simulated bandwidth of a 6/1 um cell, and 47 % with 3 fF of wiring, against the 20 % prediction row.
     - high
     - Predict the -3 dB point of two poles, X with its wiring and the output node, and keep the bare pole as its own column.
     - pending ``transconductor:spec:bw_prediction`` and ``umami:predict``
   * - R2
     - The kit's xschemrc writes the cell's ``.subckt`` line as a comment, so LVS and extraction find no ports, and setting ``top_is_subckt`` in the project wraps every bench.
     - high
     - Netlist the cell alone with ``top_is_subckt`` set and the benches without it.
     - tests ``netlist_cell_subckt`` and ``netlist_benches_top_level``, and the lvs check of ``signoff run``
   * - R3
     - Widening the input pair four times raised THD at mid VC to at most 0.98 %, under the 1 % row, while it raised Gm about twice.
     - high
     - Two fault entries, one caught by the thd row and one by gm_prediction, each run on a patched copy at every corner before it lands.
     - pending ``umami:fault_k3k5_thd`` and ``umami:fault_k3k5_gm``
   * - R4
     - The first sketch's 1.5/1 um input pair left M12 about 10 mV of Vsd at tt and 27 C, so its figures came from a cell outside its headroom.
     - medium
     - Hand sizes that meet every line of the headroom budget at every corner and both ends of VC.
     - ``make margins``, table in ``doc/transconductor.md``, tests ``op_m12_hand`` and ``op_tail_both_orders``
   * - R5
     - M1 and M2 at 1.4/1 um drew 530 uA with a ratio of 1.48 at ff and -40 C, and narrowing VC met the current only at a ratio of 1.40.
     - medium
     - Keep the VC range, choose L1 for the ratio at the cold corners and k1 for the supply, and check both at every corner.
     - gm_tuning_ratio row of ``signoff run`` at every corner; pending ``transconductor:spec:supply_current`` for the supply bench
   * - R6
     - With the M6/M7-to-M11 link open, the response never falls by 3 dB, so a search that prints the top of the sweep passes the dead cell, and a sign check that stops the bench voids the fault.
     - medium
     - Print the bottom of the sweep when nothing falls by 3 dB or Gm is under a floor, and hold the sign with a goal.
     - tests ``tune_no_fall``, ``tune_under_floor`` and ``tune_swapped_inputs``, goal ``tune.gm_sign``, fault ``link_ratio``
   * - R7
     - A corrupted-table test that edits one value is always stopped by the checksum, so removing any other refusal leaves it passing.
     - medium
     - One case for each refusal with a fresh checksum, asserting the file, line and reason.
     - pending ``umami:tables``
   * - R8
     - The model's pole(V0) has one point per corner, a V0 pin that draws no current leaves the bias source alone on its node, and an inverted output passes a magnitude test.
     - medium
     - Sweep the bias in predict, give the V0 branch the law of M0, and compare signed Gm and phase with the cell.
     - pending ``umami:model``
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

Review of the interpolator rules
--------------------------------

The clock and step-ratio rules of ``doc/interpolator.md`` change the plan, so before they landed a search for cases that they fail was run on them, apart from their writing, and its cases are below. The review ran ideal-element ngspice decks of two cells (R = 1.8, 0.32 ns load, 25 MHz), which were not kept. V1, V2, V3, V5 and V6 are now cases of ``tests/cases/interp_clocks.spice``, and their figures below are those that the named tests print. The figures of V7 and V8 are still those of the review's decks and cannot be rerun from the repository. V4 names a gap in the rules' wording rather than a simulated failure. Where a test reads other than the review did, ``doc/interpolator.md`` gives both. The interpolator bench is to carry each case when it is built.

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
     - In a plain ngspice code sweep, ``alterparam`` and ``reset`` draw new agauss values at each reset (the Gm factor of cell A spreads over 0.063 across the codes), so a 2 % Gm mismatch with seed 3 gives a -0.45 degree step and monotonic reads 0 on a good design. With ``setseed`` before each reset the draw holds and every step is positive.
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
     - With no bound on the transient step, the DNL moves. The review read 0.51 for a 10 ns step. With a maximum step of 10 ns the test reads a largest DNL of 75.7 against 0.0003 at 40 ps, because several crossings are read a period away.
     - medium
     - Maximum step T/1000, 40 ps at 25 MHz.
     - test ``interp_time_step_moves_dnl``; rule 7
   * - V7
     - A zero or negative mean step makes the ratio NaN or negative (-30 read as a pass), and a near-duplicate code passes at a ratio of 1.998.
     - low
     - step_ratio fails unless every step and the mean are above zero; the least step over the mean is held at 0.5 or more.
     - rule 6; pending ``umami:interp_step_ratio``
   * - V8
     - Crossing times printed with six significant digits lose the phase of a small step.
     - low
     - Take t_out - t_in inside ngspice.
     - rule 4
   * - V9
     - The plan gives a span of 29 degrees at R = 1.8; atan(1.8) - atan(1/1.8) is 31.9 degrees, and the sine case reads 31.89.
     - low
     - ``doc/interpolator.md`` uses 31.9 degrees; the plan's 21 degrees at R = 1.45 holds (20.8).
     - test ``interp_sine_even_steps``

The review also tried cases that held up and are not listed: wrap-around of the phase past 360 degrees, counting of rising crossings, a pole common to both cells, an input offset, and compression at the nominal amplitude, none of which moved a gated figure; and the step-ratio goal does catch the square case (13.6).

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
     - The plan's text says fourteen transistors, but its table names thirteen, M0 to M12; a check for fourteen would fail a correct cell.
     - low
     - The cell has the thirteen of the table.
     - lvs check of ``signoff run`` (13 devices and 8 ports match)
   * - P2
     - Magic writes a ThickGateOx shape for each device, and the rows lie too far apart for them to merge, so the cell had two thick-oxide markers.
     - low
     - ``layout/thick_oxide.py`` adds one marker over them all and fails unless the merged marker is one polygon.
     - tests ``marker_two_become_one``, ``marker_none_fails``, ``marker_missing_file_fails``, ``marker_garbled_file_fails``
