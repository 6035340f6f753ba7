# Transconductor

The cell is the linear, constant-bandwidth transconductor of Klumperink, van der Zwan and Seevinck ("CMOS variable transconductance circuit with constant bandwidth", section "Operation of linear transconductor"). A PMOS input pair (M3, M4) drives two NMOS diodes (M5, M8). Each diode shares a tail with a device whose gate is on VC (M6, M7), so nodes X and Y sit at VC plus and minus a scaled copy of the input. The square-law pair M1, M2 turns X and Y into output currents whose difference is linear in the input, with a Gm set by VC. The drains of M6 and M7 feed the diode M11, which mirrors into M12 as the tail of the input pair. All three tails therefore follow the bias current at V0. The pole lies at X and Y and depends on the bias alone, which keeps the bandwidth constant over VC.

The schematic is `xschem/transconductor.sch`. It contains thirteen devices, M0 to M12, all 3.3 V devices of the IHP SG13G2 PDK.

## Pins

| Pin | Direction | Function |
|---|---|---|
| INP, INN | input | differential input, common mode 1.6 V |
| OUTP, OUTN | output | drains of M1 and M2, which sink current from loads returned to VDD |
| VC | input | Gm control, 1.2 V to 1.8 V |
| V0 | bias | gate of M0, M9 and M10, fed with 25 uA from VDD |
| VDD | supply | 3.3 V |
| VSS | ground | sources and substrate |

A positive INP - INN lowers the current in M1, and v(OUTP) - v(OUTN) rises across the loads. Gm is defined as (IOUTN - IOUTP) / (VINP - VINN) and is positive.

## Sizes

The sizes are those of `umami-gm size design/transconductor.tcl` (see `doc/sizing.md`), which writes them into the schematic through xschem. They are listed in `design/transconductor.sizes.csv`, and sign-off fails when the schematic differs from the sizer's.

| Device | Type | W (um) | L (um) | Fingers | Role |
|---|---|---|---|---|---|
| M3, M4 | sg13_hv_pmos | 12 | 1 | 6 | input pair |
| M11 | sg13_hv_pmos | 36 | 1 | 6 | diode at D |
| M12 | sg13_hv_pmos | 36 | 1 | 6 | tail of the input pair |
| M5, M8 | sg13_hv_nmos | 8 | 1 | 2 | diodes at X and Y |
| M6, M7 | sg13_hv_nmos | 8 | 1 | 2 | gates on VC |
| M9, M10 | sg13_hv_nmos | 72 | 1 | 12 | tails of the lower pairs |
| M0 | sg13_hv_nmos | 36 | 1 | 6 | bias diode |
| M1, M2 | sg13_hv_nmos | 2 | 2 | 2 | square-law pair |

The VC range sits at 1.2 V to 1.8 V, 0.1 V below the range of the hand-sized cell, because the tuning ratio at ff and 125 C reached its guard band only there. The tails are three times as wide as in the hand-sized cell, to keep M9 and M10 saturated at the lower bottom of VC. M0 has half the width of a tail, so each tail carries twice the bias (50 uA at tt).

Each matched group must have equal width, length and fingers:

| Group | Why |
|---|---|
| M1, M2 | output pair |
| M3, M4 | input pair |
| M5, M6, M7, M8 | X sits at VC only while k6 equals k5, and the input reaches X and Y scaled by sqrt(k3/k5) |
| M9, M10 | tails of the lower pairs |
| M11, M12 | mirror of the input-pair tail |

The test `netlist_matched_cell` checks these groups on `build/netlist/transconductor.spice`, and the layout script refuses a netlist that breaks them. LVS cannot catch an unmatched pair, because schematic and layout agree with each other. Note that M5 to M8 are one group. With M6 and M7 at 4 um against 8 um for M5 and M8, each pair is still equal inside, yet M9 and M10 leave saturation at ss and 125 C (test `op_m6m7_halved_ss_125`).

The gain from the input to X is sqrt(k3/k5), where k is the device's own square-law factor and not its W/L. The operating-point bench prints it as gm3/gm5 at zero input (`k35_root_min`, `k35_root_max`). It reads 0.68 to 0.70 at every corner (table below), although the widths alone would give sqrt(12/8) = 1.22, because the PMOS input pair has about a third of the NMOS mobility. The sizing tool takes k from its device tables for the same reason.

## Operating conditions

Both testbenches take their operating conditions from one code block, CONDITIONS, which `umami-gm size` writes. No other part of a bench types these numbers. The loads read `{rload}` and `{cload}`, the sources read `{vcm}`, `{ibias}` and `{vc_bottom}`, and the control code reads the VC ends and the peak input from the vectors that `.csparam` makes of them.

| Parameter | Value | Meaning |
|---|---|---|
| `vcm` | 1.6 V | input common mode |
| `ibias` | 25 uA | bias current into V0 |
| `vc_bottom`, `vc_top` | 1.2 V, 1.8 V | ends of the VC range, as the sizer places it |
| `vin_peak` | 0.2 V | peak differential input of the operating-point bench |
| `rload` | 2 kohm | load from each output to VDD |
| `cload` | 50 fF | load from each output to VSS |

Schematics are changed through xschem and never as text. `umami::schematic::write SOURCE TARGET EDITS` (package `umami::schematic`) loads SOURCE in batch xschem with `xschem/xschemrc`, sets each `{instance property value}` of EDITS with `xschem setprop` and saves TARGET with `xschem saveas`. It refuses an instance or a property that the schematic lacks, an xschem run that fails or writes nothing, and a saved copy that does not hold every value as asked, and it leaves the old TARGET in place then. xschem writes each wire from its left or upper end, so the first save of a hand-written schematic reverses the other wires. After that, a save with unchanged values gives the same bytes. The cell and the benches are committed in the saved form.

| Test | Check |
|---|---|
| `netlist_conditions_once` | no bench netlist holds a value of CONDITIONS outside the block, and both loads of each kind read the parameter |
| `tune_conditions_block` | with VC from 1.0 V and 100 fF loads in a copy of the tune bench, a stand-in of 125 uS/V (VC - 0.5 V) reads 62.5 uS at the first point and the bandwidth of the halved load pole |
| `op_conditions_block` | a peak input of 0.1 V doubles the steering margin, and both VC ends at 1.6 V give one value of sqrt(k3/k5) |

## Operating-point margins

The testbench `xschem/op_tb.sch` sets the DC operating point at both ends of the VC range (1.2 V and 1.8 V), each with no input and with the peak differential input (0.2 V) in both directions. It reports the least margin of each device over these six points, the output current imbalance at zero input and sqrt(k3/k5). To rerun the table below, type `make margins`, which runs the bench at every corner of the specification and writes `build/margins/margins.md`. You can name corners and an output folder yourself (`tclsh benches/margins.tcl -out build/cold tt_m40 ss_m40`).

The table below comes from `make margins` on 25 December 2026, with the sizes of commit 941ec52. The last three columns are the output imbalance at zero input and the least and greatest sqrt(k3/k5).

| Corner | M12 Vsd - Vdsat (V) | M9, M10 Vds - Vdsat (V) | Steering margin sqrt(2) Vov3 / 0.2 V | M3, M4 Vsd - Vdsat at full input (V) | M1, M2 Vgs - Vth at full input (V) | M1, M2 Vds - Vdsat (V) | Supply (uA) | Imbalance (%) | sqrt(k3/k5) least | sqrt(k3/k5) greatest |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 0.255 | 0.097 | 2.301 | 0.549 | 0.490 | 2.188 | 280 | 0.00 | 0.676 | 0.684 |
| tt_m40 | 0.274 | 0.105 | 2.063 | 0.594 | 0.444 | 2.159 | 325 | 0.00 | 0.683 | 0.689 |
| tt_125 | 0.237 | 0.085 | 2.677 | 0.466 | 0.572 | 2.181 | 241 | 0.00 | 0.685 | 0.696 |
| ss_m40 | 0.226 | 0.064 | 2.082 | 0.640 | 0.399 | 2.226 | 297 | 0.00 | 0.685 | 0.691 |
| ss_125 | 0.189 | 0.045 | 2.705 | 0.511 | 0.529 | 2.231 | 226 | 0.00 | 0.686 | 0.698 |
| ff_m40 | 0.321 | 0.149 | 2.048 | 0.546 | 0.492 | 2.086 | 359 | 0.00 | 0.679 | 0.686 |
| ff_125 | 0.285 | 0.128 | 2.650 | 0.419 | 0.618 | 2.128 | 258 | 0.00 | 0.681 | 0.693 |

Every line of the headroom budget holds at every corner. Each device is saturated at both ends of the VC range and at full input, M1 and M2 still conduct at VC = 1.2 V with the full input against them, and the input pair has twice the overdrive that full steering needs. The least margin is that of M9 and M10 at ss and 125 C, 45 mV at VC = 1.2 V. That is 5 mV under the 0.05 V guard band of the design file (listed miss `op_m9_guard_ss_125`, see `doc/sizing.md`). The supply current in this table is that of the operating point. The supply row of the specification has its own bench, which is not built yet (pending `transconductor:spec:supply_current`).

The bench figures have hand checks in `make test`:

| Test | Check |
|---|---|
| `op_m12_hand` | Vsd of M12 from the node voltages equals the device's own Vds, and Vdsat lies between Vov / 1.6 and Vov |
| `op_tail_both_orders` | narrowing either tail moves the least margin by the same amount |
| `op_imbalance_clean` | the clean cell reads under 1 %, equal to the imbalance taken from the voltage across the loads |
| `op_imbalance_m2_wide`, `op_imbalance_m1_wide` | M2 or M1 widened to 4 um reads 66 %, within 5 points of the square-law estimate of 66.7 % |
| `op_k35_root_replica_forward`, `op_k35_root_replica_reversed` | sqrt(k3/k5) lies within 5e-4 of gm3/gm5 of copies of M3 and M5 held at the same node voltages, with the VC points in both orders |
| `op_m6m7_halved_ss_125` | M6 and M7 at 4 um take the M9 margin at ss and 125 C under zero |
| `op_m9_guard_ss_125` | M9 and M10 keep the 0.05 V guard band at ss and 125 C (a listed miss: 0.045 V) |
| `margins_temperature_sense` | the supply current falls and Vgs - Vth of M1 rises from tt_m40 to tt_125, so a margins run at the wrong temperature fails |

## Tuning

The tune testbench `xschem/tune_tb.sch` loads each output with 2 kohm to VDD and 50 fF to VSS and feeds V0 with 25 uA from VDD. It runs an AC analysis at five evenly spaced points from the bottom to the top of the VC range (1.2, 1.35, 1.5, 1.65 and 1.8 V) and prints Gm at 1 MHz and the -3 dB bandwidth at each point. From these it prints:

| Figure | Meaning |
|---|---|
| `gm_ratio` | Gm at the top of the VC range over Gm at its bottom |
| `bw_change_pct` | spread of the bandwidth over the five points, relative to the least |
| `bw_min_mhz` | least bandwidth |
| `gm_linearity_pct` | largest departure of Gm from its least-squares line over VC, relative to the line |
| `gm_sign` | 1 when the real part of Gm is positive at all five points, else -1 |
| `gm_error_pct`, `bw_error_pct` | largest difference of Gm and of the bandwidth from the committed prediction over the five points, relative to the simulated figure, printed by the post script `benches/tune_post.tcl` (`doc/prediction.md`) |

A response that never falls by 3 dB, or a Gm under the bench floor of 1 uS, reads as a bandwidth of 1 MHz (the bottom of the sweep) with a spread of 100 %. A dead cell therefore fails the bandwidth rows instead of passing them. A Gm under the floor at either end of the range gives a ratio of 0.

The bench figures are tested on ideal stand-in cells in `make test`, with the bench's VC range set to 1.3 V to 1.9 V, for which their hand values are worked out. The bandwidth search is compared with a hand calculation of two real poles (500 MHz and the 1.59 GHz load pole) in `tune_bandwidth_hand`, and the linearity figure with a hand calculation in `tune_linearity_hand`. Two stand-ins whose Gm changes sign inside the VC range, one in each direction, must read `gm_sign = -1` (`tune_standin_sign_change`, `tune_standin_sign_change_mirror`).

On the schematic, `signoff sim signoff/transconductor.toml tune --schematic` of 25 December 2026 gave these figures for the sizes of commit 941ec52:

| Corner | gm_ratio | bw_change_pct | bw_min_mhz | gm_linearity_pct | gm_sign |
|---|---|---|---|---|---|
| tt_27 | 1.908 | 1.85 | 400.9 | 1.61 | 1 |
| tt_m40 | 2.068 | 2.32 | 436.0 | 1.74 | 1 |
| tt_125 | 1.758 | 1.68 | 344.2 | 1.35 | 1 |
| ss_m40 | 2.175 | 1.87 | 428.7 | 1.97 | 1 |
| ss_125 | 1.815 | 1.29 | 338.0 | 1.63 | 1 |
| ff_m40 | 1.979 | 2.71 | 443.5 | 1.55 | 1 |
| ff_125 | 1.712 | 2.06 | 350.8 | 1.15 | 1 |

The hand-sized cell, with VC from 1.3 V to 1.9 V, read a least ratio of 1.607 at ff_125 in the same bench.

## Benches

Every bench but the operating-point bench instantiates one harness, `xschem/harness.sch` (symbol `harness.sym`, instance `xh`), which holds the cell and everything around it:

| Element | Value |
|---|---|
| VDD | `dc {vdd} ac {ac_vdd}` |
| VP, VN | `dc {vcm}`, `ac` plus and minus `{ac_in}/2`, `sin` plus and minus `{sin_amp}/2` at `{sin_freq}` about vcm |
| VVC | VC, which a bench sets with `alter v.xh.vvc dc = ...` |
| IB | the bias current `{ibias}` from VDD into V0 |
| VLP, RLP and VLN, RLN | the 2 kohm loads from VDD to each output; the zero-volt sources measure the load currents |
| CLP, CLN | 50 fF from each output to ground |

The operating conditions come from the CONDITIONS block that `umami-gm size` writes into every bench, and each bench sets `ac_in`, `ac_vdd`, `sin_amp` and `sin_freq` in its own code. The output of every bench is the differential current `i(v.xh.vln) - i(v.xh.vlp)`.

| Bench | Deck | Prints |
|---|---|---|
| tune | `xschem/tune_tb.sch` | Gm and the bandwidth at five VC points, and the tune figures |
| supply | `xschem/supply_tb.sch` | `idd_ua`, the largest current out of the 3.3 V source (cell, bias and both loads) over five VC points |
| psrr | `xschem/psrr_tb.sch` | `psrr_db`, the least over the ends and the middle of the VC range of differential Gm over the differential output current from one volt on the supply, at 10 MHz; the two AC runs of each point take their source through `alterparam` and `reset`, which keep a mismatch sample |
| thd | `xschem/thd_tb.sch` | two `fourier` analyses of the output current at 1 MHz (ten harmonics, 4096 grid points), the last period of a transient to 2 us and of one to 3 us, with 0.4 Vpp differential at mid VC and a step of 0.5 ns; its post script `benches/thd_post.tcl` prints `thd_pct` |

`thd_post.tcl` reads the two THD lines of the run's log and prints the larger as `thd_pct` when they agree within 2 % of it or 0.001 %. When they do not, the response has not settled, and it prints `thd_pct = 100` with `thd_settled = 0`. A log with another number of analyses or harmonics, or a THD it cannot read, stops it with status 1.

The tests in `tests/benches.test` run each deck on stand-in cells of behavioural sources whose figures are worked out by hand: a supply current of 265 uA, a PSRR of 20 log10(100 uS / 2 uS) = 33.979 dB (and 6.02 dB less with the coupling doubled), and a cubic-plus-quadratic transfer with THD 1.02459 % and HD3 0.81967 % at 0.2 V peak, each met within 0.1 % of the value. A fourier at the wrong frequency, the wrong VC point, a doubled amplitude, the least point taken for the largest, a missing figure and a log with one window all read wrong or fail, and swapped outputs leave the magnitudes as they are while the fundamental turns by 180 degrees.

## Benches after extraction

The `signoff run` of commit a52cd5e on eight cores (the working tree of that commit, `make signoff`) read these figures on the extracted cell (`build/signoff/transconductor/spec/values.csv`). PSRR is the least and the mean over the 40 fixed-seed mismatch samples of the row.

| Corner | thd_pct (%) | idd_ua (uA) | psrr_db, least (dB) | psrr_db, mean (dB) |
|---|---|---|---|---|
| tt_27 | 0.0190 | 280.0 | 60.63 | 69.04 |
| tt_m40 | 0.0203 | 325.1 | 60.82 | 69.99 |
| tt_125 | 0.0231 | 240.6 | 60.31 | 67.59 |
| ss_m40 | 0.0246 | 296.9 | 59.56 | 68.73 |
| ss_125 | 0.0309 | 226.1 | 59.09 | 66.43 |
| ff_m40 | 0.0273 | 358.4 | 61.99 | 71.19 |
| ff_125 | 0.0163 | 257.6 | 61.39 | 68.67 |

Every row holds: THD at most 0.031 % against 1 %, the supply current at most 358.4 uA against 500 uA, and PSRR at least 59.09 dB (ss_125, sample 14) against 35 dB. Both THD windows agreed at every corner.

The fault `k3k5_thd` widens M3 and M4 four times in the schematic (`tests/faults/k3k5_wide_pair.patch`, the patch of `k3k5_gm`), which breaks the linearisation that the sizes set. The thd bench was run with `signoff sim signoff/transconductor.toml thd --corner C` at every corner on a copy of the working tree taken shortly before that commit, with the patch applied and `make netlists layout` run; its thd bench then used a fourier grid of 2000 points, which that commit raised to 4096:

| Corner | thd_pct with the wide pair (%) |
|---|---|
| tt_27 | 0.792 |
| tt_m40 | 1.110 |
| tt_125 | 0.557 |
| ss_m40 | 1.124 |
| ss_125 | 0.570 |
| ff_m40 | 1.087 |
| ff_125 | 0.540 |

The fault is caught at the three cold corners only, by 0.09 to 0.12 points over the 1 % row, and passes by 0.21 to 0.46 points at 27 C and 125 C. The `signoff run` above caught it with the same figures (0.54046 % to 1.12411 %, three corners outside). The cell is not made less linear to widen the catch.

## Layout

`make layout` runs `layout/transconductor.tcl` in batch Magic and writes `build/layout/transconductor.gds`. The script reads the sizes from `build/netlist/transconductor.spice` and draws every device with the PDK generator. Each matched group is drawn in two rows, the upper the mirror image of the lower about the cell's vertical axis, with dummies at the ends of every row. `doc/layout.md` describes the rows, the dummies, the routing and the proof that `make check-layout` runs on the GDS.

The script is split by job:

| File | Contents |
|---|---|
| `layout/transconductor.tcl` | the main, a list of named steps |
| `layout/groups.tcl` | one procedure for each matched group, giving its lower row |
| `layout/draw.tcl` | Magic drawing helpers (devices, tie bars, via stacks, wires) |
| `layout/route.tcl` | the router, which picks trunk heights and wire columns in plain Tcl and is tested without Magic (`tests/route.test`) |
| `lib/umami/netlist.tcl` | the netlist reader and matched-group check, shared with the tool |

The script refuses a netlist that it cannot draw as planned and stops with the reason before any GDS is written. It refuses a device with `m` other than 1 (fingers are drawn as `nf`), a device with an odd finger count, a device of the floorplan that the netlist lacks, a device that has no place in the floorplan, and a matched group whose members differ.

After Magic writes the GDS, `layout/thick_oxide.py` (KLayout Python) adds one ThickGateOx rectangle in the top cell over the markers of the devices. It fails unless the merged marker is one polygon. If any step of `make layout` fails, make deletes the GDS (`.DELETE_ON_ERROR`), so that a later sign-off run cannot judge a stale file (test `make_failed_layout_leaves_no_gds`).

## Sign-off

`make signoff` runs `make size` and then `signoff run signoff/transconductor.toml`, which checks DRC and LVS, extracts the layout, runs the tune bench at every corner on the extracted netlist, and holds the committed schematics, sizes and sizing report equal to the ones that `make size` builds (`[[rebuilt]]`). The `signoff run` of the clean-clone CI run of commit 3153ad7 found no violation in the DRC deck of the PDK, matched the 13 devices and 8 ports of the schematic in LVS with the dummies dropped, and extracted 189.0 fF of wiring capacitance. The cell, with its substrate ring and shielded VC line, is 1671.6 um2 by its bounding box, against the 20000 um2 of the area row. Its last line is `SIGNOFF OPEN`, because the rows listed in `signoff/pending` are not built yet.

## Tuning after extraction

The same run gave these tune figures on the extracted netlist (`build/signoff/transconductor/spec/values.csv`):

| Corner | gm_ratio | bw_change_pct | bw_min_mhz | gm_linearity_pct | gm_sign |
|---|---|---|---|---|---|
| tt_27 | 1.908 | 2.84 | 224.8 | 1.62 | 1 |
| tt_m40 | 2.068 | 3.27 | 247.9 | 1.75 | 1 |
| tt_125 | 1.759 | 2.43 | 190.5 | 1.36 | 1 |
| ss_m40 | 2.175 | 2.90 | 242.0 | 1.98 | 1 |
| ss_125 | 1.816 | 1.99 | 186.1 | 1.64 | 1 |
| ff_m40 | 1.978 | 3.51 | 254.5 | 1.56 | 1 |
| ff_125 | 1.712 | 2.95 | 195.2 | 1.16 | 1 |

Gm and its ratio are as on the schematic, while the bandwidth falls by 43 to 45 %. The wiring adds 21.7 fF to node X and 20.7 fF to node Y, where the pole of the cell lies, and 22.5 fF and 23.2 fF to S1 and S2 (summed from the extracted netlist of the same run, every piece of each net). `umami-gm predict` includes this wiring in its bandwidth, and the rows gm_prediction and bw_prediction hold the prediction within 20 % of these runs at every corner (`doc/prediction.md`). Every row that the tune bench feeds holds at every corner with margin. The least ratio is 1.712 against 1.4 and against the 1.68 guard band of the design file, the least bandwidth 186.1 MHz against 50 MHz, and the largest spread 3.51 % against 10 %. The routing of the matched placement loads the pole nets more than the single-row layout before it did (12.6 fF on X and 247.8 MHz at ss_125), and `doc/layout.md` gives the figures of both.

With the link of net D left out (the fault `link_ratio`, which the same run applies to a copy of the sources), the input pair has no tail. Gm falls under the floor of the bench, gm_ratio reads 0 at all seven corners, and the gm_tuning_ratio row fails, as the fault entry expects. With the width of M1 typed over by hand (the fault `hand_width`), the committed schematic differs from the sizer's and the rebuilt check fails. The faults `link_gm` (the same open link) and `k3k5_gm` (the input pair widened four times) are caught by the gm_prediction row, as `doc/prediction.md` describes, the fault `diffusion` (a dummy 0.19 um from M9) by the Act.b rule of DRC, and the faults `ring` and `shield` by the layout proof, as `doc/layout.md` describes.
