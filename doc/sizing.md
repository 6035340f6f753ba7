# Sizing the transconductor

`umami-gm size` sizes every device of the transconductor from the stored device tables and square-law fit, checks the result at every corner of the specification, and writes the sizes into the schematic through xschem. It runs no simulation, so its output is the same on every machine, and CI holds the committed schematic to it.

## Running the sizer

```
umami-gm size design/transconductor.tcl
```

The sizer reads the design file, the tables in `tests/cases/tables/`, the fit in `tests/cases/squarelaw.csv` and the corners and limits of `signoff/transconductor.limits.toml`. It writes these files under `build/design/` (`make size` does the same):

| File | Contents |
|---|---|
| `transconductor.sch` | the cell with W, L and ng of every device set by the sizer |
| `tune_tb.sch`, `op_tb.sch` | the benches with their CONDITIONS block set from the design file and the placed VC range |
| `transconductor.sizes.csv` | one row a device: model, W, L, fingers, finger width and matched group, and the VC range in the header |
| `transconductor.report.md` | the choices made, the check at every corner and the guard bands missed |

The schematics are written by xschem in batch mode (`umami::schematic::write`), which loads the committed schematic, sets the instance properties and saves a copy. The file is never edited as text.

When you accept the result, type `umami-gm size --install design/transconductor.tcl` (or `make install-size`). It copies the three schematics over `xschem/` and the sizes and report over `design/`, and you commit them. CI never installs. It runs `make size` and signoff's `rebuilt` check compares every committed file with the copy just built, so a width typed into the schematic by hand fails sign-off (fault `hand_width`).

Options name other inputs or another output folder: `--tables FOLDER`, `--fit FILE`, `--limits FILE` and `--out FOLDER`.

The sizer stops with exit status 1 and writes nothing when an input is refused or a budget is broken. A refused input is named with its file, line and reason, for example `design/transconductor.tcl:6: VC range 1.9 to 1.3 V does not rise`. A broken budget is named with its corner, for example `budget supply_ua broken at ff_m40: supply at rest (uA) is 256.8, over 100` with a supply limit of 100 uA (test `size_supply_limit_stops`). A guard band that is missed is listed in the report, and the sizer still writes.

## The design file

`design/transconductor.tcl` holds the operating conditions once, the design's guard bands and the choices that the sizer needs. Each line is a key and its values. A key that is unknown, missing or set twice, a value that is not a number, and a VC range whose ends do not rise are refused.

| Key | Value | Meaning |
|---|---|---|
| `vdd_v` | 3.3 | supply; it must equal the vdd of every corner |
| `vcm_v` | 1.6 | input common mode |
| `vc_range_v` | 1.3 1.9 | the VC range to start from; its width is kept |
| `i0_ua` | 25 | bias current into V0, and the rest current of each device of the pairs |
| `vin_peak_v` | 0.2 | peak differential input |
| `rload_ohm`, `cload_ff` | 2000, 50 | load from each output to VDD and to VSS |
| `ratio_margin_pct` | 20 | tuning ratio guard band over the limit: 1.68 against 1.4 |
| `supply_margin_pct` | 20 | supply guard band under the limit: 400 uA against 500 uA |
| `pole_least_mhz` | 150 | guard band of the bare pole, three times the bandwidth limit |
| `steering_least` | 1.5 | guard band of the steering margin sqrt(2) Vov3 / 0.2 V |
| `m9_margin_v`, `m6_margin_v`, `m3_margin_v`, `m12_margin_v` | 0.05, 0.2, 0.1, 0.1 | Vds - Vdsat of the tails, the devices on VC, the input pair and the mirror |
| `m1_overdrive_v` | 0.3 | Vgs - Vth of M1 and M2 at the bottom of VC with the full input against them |
| `m1_margin_v` | 0.3 | Vds - Vov of M1 and M2 at the top of VC with the full input |
| `steering_target` | 2 | steering margin that the input pair is sized for |
| `k35_root` | 0.72 | sqrt(k3/k5) aimed at |
| `vc_step_v`, `vc_steps` | 0.05, 6 | step and count of the placements of the VC range below its start |
| `m1_length_least_um` | 1 | shortest M1 tried |
| `fingers_most` | 40 | most fingers of any device |
| `m1_finger_um` ... `m11_finger_um` | 1, 2, 4, 6, 6 | finger width of each matched group (M0 takes that of M9) |
| `m3_length_um` ... `m11_length_um` | 1 | length of the input pair, the lower pairs, the tails and the mirror; each must be a length of the tables |

The guard bands are the design's. The limits of the specification stay in `signoff/transconductor.limits.toml`, and the sizer reads them from there.

## What each step decides

Every figure comes from the device tables (id/W, gm/id, gds/id, Vth and the capacitances per um at Vds = 1.65 V). The sizer solves the operating point of the whole cell at each corner, at both ends of the VC range, at rest and with the peak input either way. It finds the common source T of the input pair, the sources S1 and S2 of the lower pairs and so X = VC + Vgs5 - Vgs6, node D of the mirror and the currents of M1 and M2 into their loads. The mirror loop has a gain of -1, so each pass takes the mean of the old and new tail current. A device whose Vds differs from that of the tables has its current corrected by gds/id. Vdsat is taken as sqrt(Vov^2 + (4 kT/q)^2), which runs from 4 kT/q near threshold to the overdrive of the square law.

1. **Input pair.** Vov3 is chosen as low as the steering target allows: the most even fingers of M3 and M4 whose least steering margin over the corners is still 2 or more. A lower Vov3 leaves more room for M12.
2. **Lower pairs.** M5 to M8 form one group. Their fingers give sqrt(k3/k5) nearest to 0.72, with sqrt(k3/k5) taken as gm3/gm5 at equal currents from the tables at tt_27 and never from W/L. The PMOS pair has about a third of the NMOS mobility, so sqrt(k3/k5) is far from the square root of the width ratio.
3. **VC range, L1 and k1.** For each length of M1 from the shortest, the range is lowered step by step from the design file's. At each placement the tails get the fewest fingers (in steps of 4, so that M0 keeps an even count at half the width) that hold the M9 margin at every corner at the bottom of VC. k1 then comes from the supply guard band: the current left for M1 and M2 at the top of VC at each corner, over (X - Vth1)^2 from the fit, gives a width by W = 2 k1 L1 / k'. The least of these widths over the corners is rounded down to even fingers and stepped down while the tables put the supply above the guard band. The tuning ratio of the cell is Gm at the top over Gm at the bottom, with Gm = gm1 gm3 (1/gm5 + 1/gm6) / (1 + gds1 RL) from the gm columns at the cell's own nodes, never the ratio of a bare device at the tables' Vds. The first placement whose least ratio reaches the guard band is kept. The range is lowered only while M1 keeps its overdrive at the bottom, and a length whose fewest fingers draw too much current gives way to a longer one. The width of the range is never changed.
4. **Mirror.** M11 and M12 get the fewest even fingers that hold the M12 margin at the top of VC with the full input.
5. **Fingers.** Every width is a whole, even number of fingers of its group's finger width, with the same W, L and ng across each group.
6. **Check.** Each headroom line, the steering margin, the supply current at rest, the tuning ratio and the bare pole gm5 / (Cgs5 + 0.5 (2 Csb5 + Cdb9) + 2 (Cgs1 + Cdb3 + Cdb5)) are checked at every corner. A line under zero, a steering margin under 1, or a figure past the limit of the specification stops the sizer. A figure past its guard band is listed.

## The committed cell

The report of the committed cell (`design/transconductor.report.md`, written by `umami-gm size` at commit 941ec52, and held by signoff's rebuilt check to the copy that CI builds) places the VC range at 1.2 V to 1.8 V with M1 at 2/2 um. The log of the run shows why: at 1.3 to 1.9 V the least ratio is 1.619 at ff_125 and at 1.25 to 1.85 V it is 1.667, both under the 1.68 guard band, while 1.2 to 1.8 V reaches 1.753 (1.754 in the check, once the mirror has its final size). M1 at L = 1 um draws 675 uA at ff_m40 even at its fewest fingers and was dropped. The lower range needs wider tails, 12 fingers of 6 um against 8 at the range of the design file.

| Corner | M9, M10 (V) | M6, M7 (V) | M3, M4 (V) | M12 (V) | M1 overdrive (V) | M1 Vds - Vov (V) | Steering | Supply (uA) | Ratio | Bare pole (MHz) | sqrt(k3/k5) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 0.103 | 1.331 | 0.435 | 0.201 | 0.489 | 1.767 | 2.324 | 282.3 | 2.053 | 497.3 | 0.689 |
| tt_m40 | 0.105 | 1.333 | 0.485 | 0.217 | 0.447 | 1.761 | 2.090 | 318.0 | 2.324 | 552.3 | 0.695 |
| tt_125 | 0.100 | 1.332 | 0.343 | 0.185 | 0.567 | 1.732 | 2.694 | 245.8 | 1.820 | 413.4 | 0.709 |
| ss_m40 | 0.062 | 1.316 | 0.525 | 0.164 | 0.400 | 1.835 | 2.143 | 289.7 | 2.429 | 549.5 | 0.670 |
| ss_125 | 0.058 | 1.314 | 0.383 | 0.132 | 0.523 | 1.792 | 2.750 | 230.5 | 1.874 | 409.6 | 0.696 |
| ff_m40 | 0.149 | 1.347 | 0.442 | 0.269 | 0.496 | 1.676 | 2.052 | 351.7 | 2.215 | 555.5 | 0.713 |
| ff_125 | 0.143 | 1.347 | 0.302 | 0.236 | 0.614 | 1.667 | 2.650 | 264.0 | 1.754 | 417.9 | 0.715 |

Every guard band is met in the sizer's own figures. The margins are the least over both ends of VC, at rest and at full input.

## Hand sizes and the sizer's

| Device | Hand W / L / fingers (um) | Sizer W / L / fingers (um) |
|---|---|---|
| M1, M2 | 2 / 2 / 2 | 2 / 2 / 2 |
| M3, M4 | 14 / 1 / 2 | 12 / 1 / 6 |
| M5 to M8 | 8 / 1 / 2 | 8 / 1 / 2 |
| M9, M10 | 24 / 1 / 4 | 72 / 1 / 12 |
| M0 | 12 / 1 / 2 | 36 / 1 / 6 |
| M11, M12 | 24 / 1 / 4 | 36 / 1 / 6 |
| VC range | 1.3 V to 1.9 V | 1.2 V to 1.8 V |

## The sizer against simulation

The sizer's figures are estimates from tables taken on 4 um fingers at one Vds. The benches of the sized cell give these figures. The margins come from `make margins`, the ratio on the schematic from `signoff sim signoff/transconductor.toml tune --schematic`, and the ratio after extraction from the `signoff run` of commit 941ec52, all on 25 December 2026.

| Corner | M9 sizer / bench (V) | M12 sizer / bench (V) | Supply sizer / bench (uA) | Ratio sizer / schematic / extracted |
|---|---|---|---|---|
| tt_27 | 0.103 / 0.097 | 0.201 / 0.255 | 282 / 280 | 2.053 / 1.908 / 1.907 |
| tt_m40 | 0.105 / 0.105 | 0.217 / 0.274 | 318 / 325 | 2.324 / 2.068 / 2.067 |
| tt_125 | 0.100 / 0.085 | 0.185 / 0.237 | 246 / 241 | 1.820 / 1.758 / 1.758 |
| ss_m40 | 0.062 / 0.064 | 0.164 / 0.226 | 290 / 297 | 2.429 / 2.175 / 2.174 |
| ss_125 | 0.058 / 0.045 | 0.132 / 0.189 | 231 / 226 | 1.874 / 1.816 / 1.816 |
| ff_m40 | 0.149 / 0.149 | 0.269 / 0.321 | 352 / 359 | 2.215 / 1.979 / 1.977 |
| ff_125 | 0.143 / 0.128 | 0.236 / 0.285 | 264 / 258 | 1.754 / 1.712 / 1.712 |

The supply agrees within 3 % and the M9 margin within 15 mV. The M12 margin is 49 to 62 mV under the bench's, because the PSP model's Vdsat of a PMOS in strong inversion is about 0.9 of its overdrive, while the sizer takes the whole overdrive. The mirror is therefore wider than it needs to be.

The ratio reads high, by 0.04 at ff_125 and by up to 0.26 at the cold corners. M1 is drawn with 1 um fingers and the tables are taken on 4 um fingers. A bare M1 at L = 2 um and Vds = 3 V in ngspice, with its gate at 1.2 V and 1.8 V, gives a ratio 0.04 lower with 1 um fingers than with 4 um fingers at ff_125 and 0.23 lower at ss_m40 (test `size_finger_width_ratio`). The binding corner is ff_125, where the error is smallest, so the least ratio over the corners is still met: 1.712 on the schematic and after extraction against the 1.68 guard band. The tests `size_ratio_against_bench` and `size_second_simulation` hold these estimates to the benches at ff_125 and tt_27.

## Guard bands of the committed cell

| Guard band | Least or greatest over the corners | Met |
|---|---|---|
| tuning ratio 1.68 or more | 1.712 at ff_125, after extraction | yes |
| supply 400 uA or less | 359 uA at ff_m40, operating-point bench on the schematic | yes |
| M9, M10 margin 0.05 V or more | 0.045 V at ss_125, operating-point bench; 0.058 V in the sizer | no, by 5 mV |
| M12 margin 0.1 V or more | 0.189 V at ss_125, operating-point bench | yes |
| steering margin 1.5 or more | 2.048 at ff_m40, operating-point bench | yes |
| bare pole 150 MHz or more | 409.6 MHz at ss_125, sizer | yes |

The M9 margin misses its guard band on the bench at ss_125, the corner of highest threshold. The line itself holds, and M9 and M10 stay saturated at every corner. The sizer reads 13 mV more than the bench there, so it stopped widening the tails one step early. The supply limit has its own bench still to build (pending `transconductor:spec:supply_current`), so the supply figure above is that of the operating-point bench.

## Tests

| Test | Check |
|---|---|
| `size_design_missing_key`, `size_design_garbled_number`, `size_design_swapped_range`, `size_design_unknown_key`, `size_design_repeated_key`, `size_design_missing_file`, `size_design_margin_percent`, `size_design_range_at_vdd` | each refused design file stops the sizer with its file, line and reason and writes no output, among them a guard band of 100 % and a VC range whose top reaches VDD |
| `size_limits_garbled_bound`, `size_limits_missing_bound` | a supply bound that is not a number, and a supply row without its max, stop the sizer with the limits file, line and reason and write no output |
| `size_limits_repeated_key` | a key set twice in one spec or corner block of the limits is refused at its second line, even when the second value reads well |
| `size_supply_limit_stops` | a supply limit of 100 uA stops the sizer at ff_m40, the schematics keep their sha256 and an old output stays |
| `size_width_hand` | W of M1 for k1 = 100 uA/V^2 at tt_27, L = 2 um equals 2 k1 L / k' = 3.6245 um from the stored fit |
| `size_least_both_orders`, `size_ratio_least_both_orders` | the least and greatest of two unequal corners are the same in both orders, and the ratio check stops on the corner of least ratio |
| `size_judge_just_past_limits` | each limit is checked just inside and just outside, and a figure inside the limit but past the guard band is listed |
| `size_least_ties` | a tie between two corners goes to the first one given, for the least and the greatest |
| `size_judge_at_limits` | a figure exactly at its limit holds the line and is listed as a missed guard band |
| `size_judge_headroom_lines` | the M6, M3 and M1 headroom lines stop just under 0 V, and each is held to its own guard band |
| `size_output_equals_committed`, `size_matched_groups_even` | the sizer's outputs equal the committed files, every group has one size and every count is even |
| `size_unmatched_copy_refused` | a copy of the sizer's cell with M6 and M7 halved is refused by the layout script |
| `size_second_simulation` | at tt_27 the report's M9 margin, M1 overdrive, steering margin, supply and sqrt(k3/k5) agree with the operating-point bench, M12 reads under the bench by less than 0.1 V, and the bare pole is within 8 % of the one from the model's capacitances in an ngspice operating point |
| `size_ratio_against_bench` | the report's ratio at ff_125 is within 0.06 of the tune bench on the schematic |
| `size_finger_width_ratio` | a bare M1 with 1 um fingers has a ratio 0.02 to 0.08 lower than with 4 um fingers at ff_125, and 0.15 to 0.3 lower at ss_m40 |
| `size_tails_most_fingers` | at VC = 1.2 V the tails take 12 fingers under a limit of 12, and none are found under a limit of 8 |
| `size_mirror_top_of_range` | a 0.07 V M12 margin takes 6 mirror fingers, because 4 fingers keep 0.076 V at the bottom of the range but 0.059 V at its top |
| `size_fallback_greatest_ratio` | with the ratio guard band out of reach, the sizer keeps the range and L1 of the greatest least ratio |
| `size_gate_beyond_tables` | a current 1 % over the one at Vgs = 3.3 V is refused, and one 1 % under is solved |
| `size_report_broken` | a report with a broken budget lists it with its corner and does not say that every guard band is met |
