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

Before these rules landed, a search for cases that they fail was run on them, apart from their writing. It ran ideal-element ngspice decks of two cells (not kept in the repository, so their figures cannot be rerun from it; the interpolator bench is to carry each as a case when it is built), and its findings are in `doc/design_review.rst`. They add these rules:

1. **Edges.** Interpolation needs input edges of about a quarter period or slower: trapezoid clocks with 10 ns edges gave a largest-over-mean step of 1.22 and with 1 ns edges 13.1. The datasheet states that the inputs must be sines, and the bench drives the waveform that the system delivers; a system with square clocks needs an edge-shaping stage ahead of the cells, which is then part of the block.
2. **Amplitude.** The input pair switches fully near 0.2 V peak, so 0.4 V peak-to-peak sits near the compression edge: 0.2 V peak gave a ratio of 1.13, 0.3 V peak gave 4.96. The bench also runs at 0.5 and 1.5 times the nominal amplitude, and the datasheet states the range in which the step rows hold.
3. **Mismatch in a code sweep.** In a plain ngspice run, `alterparam` and `reset` draw new agauss values on every reset, so each code sees a different cell. signoff keeps a run's mismatch across `alterparam` and `reset`, so the bench sweeps all codes in one run. Any own run outside signoff calls `setseed` with the same seed before each reset and prints one mismatch parameter per code, so that a changed draw shows.
4. **Sign and phase.** VQ = sin(wt - 90 degrees); code 0 makes cell A strongest; the phase is (t_out - t_in) f 360 modulo 360, from rising zero crossings of the differential signals, computed inside ngspice (`meas ... when`) rather than from printed times.
5. **Scale.** A ratio alone passes a cell that barely tunes (R = 1.01 spans 0.58 degrees with a ratio of 1). A goal also holds the span at 18.9 degrees or more, the span atan(1.4) - atan(1/1.4) of the least tuning ratio that the specification allows; the load pole adds the same phase to every code, so it leaves the span alone.
6. **Least step.** `step_ratio` fails unless every step and the mean are above zero, and the least step over the mean is held at 0.5 or more, so a near-duplicate code fails.
7. **Time step.** The transient runs with a maximum step of T/1000 (40 ps at 25 MHz): a 10 ns step moved the DNL by 0.5.

Until the interpolator is built, these rules and the step-ratio goal stand in the pending row `umami:interp_step_ratio`.
