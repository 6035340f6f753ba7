# Phase interpolator

The phase interpolator is not built yet. This page holds the rules that its bench and datasheet must follow, so that the first version is built to them.

Two transconductor cells share their output nodes and loads. Cell A takes the in-phase clock and cell B the quadrature clock. A 4-bit code sets VC of A and VC of B, with code n and code 15 - n as mirror steps, so the output phase moves from atan(1/R) to atan(R) against the in-phase clock, where R is the tuning ratio. At R = 1.8 that span is atan(1.8) - atan(1/1.8) = 31.9 degrees (the plan's 29 degrees is a slip; its 21 degrees at R = 1.45 holds).

## Clock inputs

Drive both cells with quadrature sines, 0.4 V peak-to-peak differential at 25 MHz, on a common mode of 1.6 V. The datasheet states the same waveform.

The inputs must be sines because the phase of a sum of two weighted sines is the interpolated phase. With square clocks, each cell settles between the edges, which are 10 ns apart against a cell time constant of about 0.32 ns, so the stronger cell alone sets the zero crossing. Codes 0 to 7 then give 4.3 to 11.5 degrees and codes 8 to 15 give 90.0 to 90.7 degrees. Every step is still positive, so the monotonic row reads 1 while one step is 78.5 degrees.

| Clocks | Mean step (deg) | Largest step (deg) | Largest over mean | Span (deg) |
|---|---|---|---|---|
| sine | 2.126 | 2.127 | 1.000 | 31.9 |
| square | 5.760 | 78.47 | 13.6 | 86.4 |

These figures come from `tests/cases/interp_clocks.spice`, two ideal cells with R = 1.8 into a 0.32 ns load, run by the tests `interp_sine_even_steps` and `interp_square_caught_by_step_ratio` in `make test`. The sine span is 2.9 degrees above atan(R) - atan(1/R) at both ends, the phase of the load pole at 25 MHz, which is common to every code.

## Step ratio

The bench prints `step_ratio`, the largest phase step over the mean step of the 15 steps, and a binding `[[goal]]` holds it at 2 or less. The monotonic row alone passes the square-clock case above, and the DNL row, which would show it, is a stretch row that gates nothing.

## Rules from the search for failing cases

Before these rules landed, a search for cases that they fail was run on them, apart from their writing, and its findings are in the design review (section "Review of the interpolator rules"). Its own decks were not kept. Cases 1, 2, 3, 5 and 7 below are now carried by `tests/cases/interp_clocks.spice`, whose parameters select the clock shape, the cell law, the mismatch and the time step, and each figure quoted for them is printed by the test named in the table at the end of this section (`tclsh tests/run.tcl interp`). The rules are:

1. **Edges.** Interpolation needs input edges of about a quarter period or slower. Trapezoid clocks whose linear edges take 10 ns from -amp to +amp give a largest-over-mean step of 1.22, and with 1 ns edges 13.15. The datasheet states that the inputs must be sines, and the bench drives the waveform that the system delivers. A system with square clocks needs an edge-shaping stage ahead of the cells, which is then part of the block.
2. **Amplitude.** A pair that steers its whole tail at 0.2 V of differential input puts 0.4 V peak-to-peak at the compression edge: 0.2 V peak gives a ratio of 1.13, 0.3 V peak gives 4.99. The case models each cell as a square-law pair, i = gm vsw / sqrt(2) x sqrt(2 - x^2) with x = v / vsw clipped to 1, and vsw = 0.2 V. Note that the input pair of the transconductor steers fully only at sqrt(2) Vov3, which is 0.39 V or more at every corner of the operating-point margins, so 0.2 V is a harsher pair than the cell as sized. The bench also runs at 0.5 and 1.5 times the nominal amplitude, and the datasheet states the range in which the step rows hold.
3. **Mismatch in a code sweep.** In a plain ngspice run, `alterparam` and `reset` draw new agauss values on every reset, so each code sees a different cell. signoff keeps a run's mismatch across `alterparam` and `reset`, so the bench sweeps all codes in one run. Any own run outside signoff calls `setseed` with the same seed before each reset and prints one mismatch parameter per code, so that a changed draw shows. Note also that ngspice draws a parameter whose value is a bare `agauss()` again at every place it is used, so a deck must derive one parameter from it (`gain_a={1 + mismatch_a}`) and use only that, or the printed mismatch is not the one in the cell.
4. **Sign and phase.** VQ = sin(wt - 90 degrees); code 0 makes cell A strongest; the phase is (t_out - t_in) f 360 modulo 360, from rising zero crossings of the differential signals, computed inside ngspice (`meas ... when`) rather than from printed times.
5. **Scale.** A ratio alone passes a cell that barely tunes (R = 1.01 spans 0.570 degrees with a ratio of 1.02). A goal also holds the span at 18.9 degrees or more, the span atan(1.4) - atan(1/1.4) of the least tuning ratio that the specification allows. The load pole adds the same phase to every code, so it leaves the span alone.
6. **Least step.** `step_ratio` fails unless every step and the mean are above zero, and the least step over the mean is held at 0.5 or more, so a near-duplicate code fails.
7. **Time step.** The transient runs with a maximum step of T/1000 (40 ps at 25 MHz). With a maximum step of 10 ns the crossing of several codes is read a period away, and the largest DNL goes from 0.0003 to 75.7.

| Rule | Case | Reads | Check | Test |
|---|---|---|---|---|
| 1 | trapezoid clocks, 10 ns edges | step ratio 1.218, span 40.00 degrees | within 0.03 of the static phases without the load pole (1.230, span 40.0), and above 1.1 | `interp_trapezoid_edges` |
| 1 | trapezoid clocks, 1 ns edges | step ratio 13.15, largest step 73.9 degrees | ratio above 2, largest step above 60 degrees, every step positive | `interp_trapezoid_edges` |
| 2 | pair with vsw = 0.2 V, 0.2 V peak | step ratio 1.129 | within 0.02 of the static phases (1.130), between 1.05 and 2 | `interp_amplitude_near_full_switching` |
| 2 | pair with vsw = 0.2 V, 0.3 V peak | step ratio 4.99 | above 2 | `interp_amplitude_near_full_switching` |
| 3 | 2 % Gm sigma, seed 3, drawn at every reset | least step -0.45 degrees, monotonic 0, mismatch of cell A spread over 0.063 | spread above 0.01, monotonic 0 | `interp_mismatch_redrawn_at_reset` |
| 3 | 2 % Gm sigma, seed 3, `setseed` before every reset | least step 2.11 degrees, monotonic 1, spread 0 | spread 0, mismatch above 0.005, monotonic 1 | `interp_mismatch_held_by_setseed` |
| 5 | R = 1.01 | span 0.570 degrees, step ratio 1.02 | within 0.05 of atan(R) - atan(1/R), ratio 2 or less, span under the floor | `interp_span_gives_scale` |
| 5 | R = 1.4, read from the gm_tuning_ratio row | span 18.92 degrees | within 0.1 of the floor 18.92 | `interp_span_gives_scale` |
| 7 | maximum step 40 ps, then 10 ns | largest DNL 0.0003, then 75.7 | 40 ps under 0.01, moved by more than 0.5 | `interp_time_step_moves_dnl` |

The static phases are those of the weighted clock sum without the load pole, found by bisection in the test. Seed 3 is the first of seeds 1 to 12 whose redrawn sweep has a negative step, and 5 of the 12 do (a run of the same deck at each seed, made for this page and not kept as a test).

Some figures differ from those the search quoted. Its 0.3 V case read 4.96, its 1 ns case 13.1 and its mismatch case a least step of -0.46 degrees, which are close to these. Its R = 1.01 span of 0.58 degrees is a slip, because atan(1.01) - atan(1/1.01) is 0.570 degrees. Its 10 ns step moved the DNL by 0.51, which this deck does not reproduce. Here a maximum step of 10 ns loses the crossings altogether, and a run made for this page with `tran 10n 200n` in place of the deck's own line (ngspice then limits the step to 4 ns) moved the DNL by 0.13. How the search's deck set the step is not known.

Until the interpolator is built, these rules and the step-ratio goal stand in the pending row `umami:interp_step_ratio`.
