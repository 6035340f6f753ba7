# Phase interpolator

Two transconductor cells share their output nodes and loads. Cell A takes the in-phase clock and cell B the quadrature clock. A 4-bit code sets the VC of each cell, with code n and code 15 - n as mirror steps, and the output phase moves from atan(1/R) to atan(R) against the in-phase clock, where R is the tuning ratio. At R = 1.8 the span is atan(1.8) - atan(1/1.8) = 31.9 degrees. At the least ratio that the specification allows (1.4) it is 18.9 degrees.

The interpolator is not built yet. Its bench and datasheet must follow the rules below, which stand until then in the pending row `umami:interp_step_ratio`.

## Clock inputs

Drive both cells with quadrature sines of 0.4 V peak-to-peak differential at 25 MHz, on a common mode of 1.6 V. The datasheet states the same waveform.

The inputs must be sines because the phase of a sum of two weighted sines is the interpolated phase. Square clocks do not interpolate. Their edges are 10 ns apart, against a cell time constant of about 0.32 ns, so each cell settles between edges and the stronger cell alone sets the zero crossing. Every step is still positive, and the monotonic row reads 1 while one step covers most of a quarter period.

| Clocks | Mean step (deg) | Largest step (deg) | Largest over mean | Span (deg) |
|---|---|---|---|---|
| sine | 2.126 | 2.127 | 1.000 | 31.9 |
| square | 5.760 | 78.47 | 13.6 | 86.4 |

These figures come from `tests/cases/interp_clocks.spice`, two ideal cells with R = 1.8 into a 0.32 ns load, run by the tests `interp_sine_even_steps` and `interp_square_caught_by_step_ratio` of `make test`. The sine span lies 2.9 degrees above atan(R) - atan(1/R) at both ends. This is the phase of the load pole at 25 MHz, which is the same for every code and leaves the span alone.

## Step ratio

The bench prints `step_ratio`, the largest of the 15 phase steps over their mean, and a binding `[[goal]]` holds it at 2 or less. The monotonic row alone passes the square-clock case above. The DNL row would show it, but it is a stretch row and gates nothing.

## Bench rules

Each rule below closes a case in which a bench without it passes a bad interpolator or fails a good one. The cases are rows V1 to V9 of the design review, and the figures come from the ideal-element decks in `tests/cases/` that `make test` runs.

1. **Edges.** Interpolation needs input edges of about a quarter period or slower. Trapezoid clocks whose edges take 10 ns from -amp to +amp give a largest-over-mean step of 1.22, and 1 ns edges give 13.15. The datasheet states that the inputs must be sines, and the bench drives the waveform that the system delivers. A system with square clocks needs an edge-shaping stage ahead of the cells, which is then part of the block.
2. **Amplitude.** A pair that steers its whole tail at 0.2 V of differential input puts 0.4 V peak-to-peak at the compression edge. Such a pair gives a step ratio of 1.13 at 0.2 V peak and 4.99 at 0.3 V peak. The bench therefore also runs at 0.5 and 1.5 times the nominal amplitude, and the datasheet states the range in which the step rows hold. Note that the input pair of the transconductor steers fully only at sqrt(2) Vov3, which is 0.39 V or more at every corner of the operating-point margins, so the case is harsher than the cell as sized.
3. **Mismatch in a code sweep.** In a plain ngspice run, `alterparam` and `reset` draw new agauss values on every reset, so each code sees a different cell. signoff keeps the mismatch of a run across `alterparam` and `reset`, so the bench sweeps all codes in one run. Any run of your own outside signoff must call `setseed` with the same seed before each reset and print one mismatch parameter per code, so that a changed draw shows. Note also that ngspice draws a parameter whose value is a bare `agauss()` again at every place it is used. Derive one parameter from it (`gain_a={1 + mismatch_a}`) and use only that, or the printed mismatch is not the one in the cell.
4. **Sign and phase.** VQ = sin(wt - 90 degrees), and code 0 makes cell A strongest. The phase is (t_out - t_in) f 360 modulo 360, from rising zero crossings of the differential signals. Compute it inside ngspice (`meas ... when`), because printed crossing times lose the phase of a small step.
5. **Scale.** A ratio alone passes a cell that barely tunes. R = 1.01 spans 0.570 degrees with a step ratio of 1.02. A goal therefore also holds the span at 18.9 degrees or more, the span atan(1.4) - atan(1/1.4) of the least tuning ratio that the specification allows. The load pole adds the same phase to every code and leaves the span alone.
6. **Least step.** `step_ratio` fails unless every step and the mean are above zero, and the least step over the mean is held at 0.5 or more, so that a near-duplicate code fails.
7. **Time step.** The transient runs with a maximum step of T/1000 (40 ps at 25 MHz). With a maximum step of 10 ns the crossings of several codes are read a period away, and the largest DNL goes from 0.0003 to 75.7.

The tests below carry these cases on `tests/cases/interp_clocks.spice`, whose parameters select the clock shape, the cell law, the mismatch and the time step. `tclsh tests/run.tcl interp` runs them alone.

| Rule | Case | Reads | Test |
|---|---|---|---|
| 1 | trapezoid clocks, 10 ns edges | step ratio 1.218, span 40.00 degrees (1.230 and 40.0 from the static phases) | `interp_trapezoid_edges` |
| 1 | trapezoid clocks, 1 ns edges | step ratio 13.15, largest step 73.9 degrees | `interp_trapezoid_edges` |
| 2 | pair with full switching at 0.2 V, 0.2 V peak | step ratio 1.129 (1.130 from the static phases) | `interp_amplitude_near_full_switching` |
| 2 | the same pair, 0.3 V peak | step ratio 4.99 | `interp_amplitude_near_full_switching` |
| 3 | 2 % Gm sigma, seed 3, drawn at every reset | least step -0.45 degrees, monotonic 0 | `interp_mismatch_redrawn_at_reset` |
| 3 | the same, with `setseed` before every reset | least step 2.11 degrees, monotonic 1 | `interp_mismatch_held_by_setseed` |
| 5 | R = 1.01 | span 0.570 degrees, step ratio 1.02 | `interp_span_gives_scale` |
| 5 | R = 1.4, read from the gm_tuning_ratio row | span 18.92 degrees | `interp_span_gives_scale` |
| 7 | maximum step 40 ps, then 10 ns | largest DNL 0.0003, then 75.7 | `interp_time_step_moves_dnl` |

The static phases are those of the weighted sum of the clocks without the load pole, found by bisection in the test. The cell law of rule 2 is that of a square-law pair, i = gm vsw / sqrt(2) x sqrt(2 - x^2) with x = v / vsw clipped to 1. Seed 3 was chosen after a search of a few seeds because its redrawn sweep has a negative step, and the test holds it fixed.
