# Transconductor

The cell is the linear, constant-bandwidth transconductor of Klumperink, van der Zwan and Seevinck ("CMOS variable transconductance circuit with constant bandwidth", section "Operation of linear transconductor"). A PMOS input pair (M3, M4) drives two NMOS diodes (M5, M8). Each diode shares a tail with a device whose gate is on VC (M6, M7), so nodes X and Y sit at VC plus and minus a scaled copy of the input. The square-law pair M1, M2 turns X and Y into output currents whose difference is linear in the input, with a Gm set by VC. The drains of M6 and M7 feed the diode M11, which mirrors into M12 as the tail of the input pair. All three tails therefore follow the bias current at V0. The pole lies at X and Y and depends on the bias alone, which keeps the bandwidth constant over VC.

The schematic is `xschem/transconductor.sch`. It contains thirteen devices, M0 to M12, all 3.3 V devices of the IHP SG13G2 PDK.

## Pins

| Pin | Direction | Function |
|---|---|---|
| INP, INN | input | differential input, common mode 1.6 V |
| OUTP, OUTN | output | drains of M1 and M2, which sink current from loads returned to VDD |
| VC | input | Gm control, 1.3 V to 1.9 V |
| V0 | bias | gate of M0, M9 and M10, fed with 25 uA from VDD |
| VDD | supply | 3.3 V |
| VSS | ground | sources and substrate |

A positive INP - INN lowers the current in M1, and v(OUTP) - v(OUTN) rises across the loads. Gm is defined as (IOUTN - IOUTP) / (VINP - VINN) and is positive.

## Sizes

The schematic holds hand sizes until the sizing tool rewrites them.

| Device | Type | W (um) | L (um) | Fingers | Role |
|---|---|---|---|---|---|
| M3, M4 | sg13_hv_pmos | 14 | 1 | 2 | input pair |
| M11 | sg13_hv_pmos | 24 | 1 | 4 | diode at D |
| M12 | sg13_hv_pmos | 24 | 1 | 4 | tail of the input pair |
| M5, M8 | sg13_hv_nmos | 8 | 1 | 2 | diodes at X and Y |
| M6, M7 | sg13_hv_nmos | 8 | 1 | 2 | gates on VC |
| M9, M10 | sg13_hv_nmos | 24 | 1 | 4 | tails of the lower pairs |
| M0 | sg13_hv_nmos | 12 | 1 | 2 | bias diode |
| M1, M2 | sg13_hv_nmos | 2 | 2 | 2 | square-law pair |

The input pair is wide enough for M12 to keep its saturation margin at ss and 125 C, the corner of highest threshold and least mobility, while sqrt(2) Vov3 stays well above the 0.2 V peak input. M1 and M2 are 2 um long because a longer device follows the square law more closely at the cold corners, which holds the tuning ratio there. M0 has half the width of a tail, so each tail carries twice the bias (50 uA at tt).

Each matched group must have equal width, length and fingers:

| Group | Why |
|---|---|
| M1, M2 | output pair |
| M3, M4 | input pair |
| M5, M6, M7, M8 | X sits at VC only while k6 equals k5, and the input reaches X and Y scaled by sqrt(k3/k5) |
| M9, M10 | tails of the lower pairs |
| M11, M12 | mirror of the input-pair tail |

The test `netlist_matched_cell` checks these groups on `build/netlist/transconductor.spice`, and the layout script refuses a netlist that breaks them. LVS cannot catch an unmatched pair, because schematic and layout agree with each other. Note that M5 to M8 are one group. With M6 and M7 at 4 um against 8 um for M5 and M8, each pair is still equal inside, yet the M9 margin at ss and 125 C falls from 0.063 V to -0.033 V (test `op_m6m7_halved_ss_125`).

The gain from the input to X is sqrt(k3/k5), where k is the device's own square-law factor and not its W/L. The operating-point bench prints it as gm3/gm5 at zero input (`k35_root_min`, `k35_root_max`). It reads 0.71 to 0.74 at every corner (table below), although the widths alone would give sqrt(14/8) = 1.32, because the PMOS input pair has about a third of the NMOS mobility. The sizing tool takes k from its device tables for the same reason.

## Operating conditions

Both testbenches take their operating conditions from one code block, CONDITIONS, which `umami-gm size` writes. No other part of a bench types these numbers. The loads read `{rload}` and `{cload}`, the sources read `{vcm}`, `{ibias}` and `{vc_bottom}`, and the control code reads the VC ends and the peak input from the vectors that `.csparam` makes of them.

| Parameter | Value | Meaning |
|---|---|---|
| `vcm` | 1.6 V | input common mode |
| `ibias` | 25 uA | bias current into V0 |
| `vc_bottom`, `vc_top` | 1.3 V, 1.9 V | ends of the VC range |
| `vin_peak` | 0.2 V | peak differential input of the operating-point bench |
| `rload` | 2 kohm | load from each output to VDD |
| `cload` | 50 fF | load from each output to VSS |

Schematics are changed through xschem and never as text. `umami::schematic::write SOURCE TARGET EDITS` (package `umami::schematic`) loads SOURCE in batch xschem with `xschem/xschemrc`, sets each `{instance property value}` of EDITS with `xschem setprop` and saves TARGET with `xschem saveas`. It refuses an instance or a property that the schematic lacks, an xschem run that fails or writes nothing, and a saved copy that does not hold every value as asked, and it leaves the old TARGET in place then. xschem writes each wire from its left or upper end, so the first save of a hand-written schematic reverses the other wires. After that, a save with unchanged values gives the same bytes. The benches are committed in the saved form, the cell is not yet (listed miss `schematic_committed_transconductor`).

| Test | Check |
|---|---|
| `netlist_conditions_once` | no bench netlist holds a value of CONDITIONS outside the block, and both loads of each kind read the parameter |
| `tune_conditions_block` | with VC from 1.0 V and 100 fF loads in a copy of the tune bench, a stand-in of 125 uS/V (VC - 0.5 V) reads 62.5 uS at the first point and the bandwidth of the halved load pole |
| `op_conditions_block` | a peak input of 0.1 V doubles the steering margin, and both VC ends at 1.6 V give one value of sqrt(k3/k5) |

## Operating-point margins

The testbench `xschem/op_tb.sch` sets the DC operating point at both ends of the VC range (1.3 V and 1.9 V), each with no input and with the peak differential input (0.2 V) in both directions. It reports the least margin of each device over these six points, the output current imbalance at zero input and sqrt(k3/k5). To rerun the table below, type `make margins`, which runs the bench at every corner of the specification and writes `build/margins/margins.md`. You can name corners and an output folder yourself (`tclsh benches/margins.tcl -out build/cold tt_m40 ss_m40`).

The table below comes from `make margins` on 24 December 2026, with the hand sizes above. The last three columns are the output imbalance at zero input and the least and greatest sqrt(k3/k5).

| Corner | M12 Vsd - Vdsat (V) | M9, M10 Vds - Vdsat (V) | Steering margin sqrt(2) Vov3 / 0.2 V | M3, M4 Vsd - Vdsat at full input (V) | M1, M2 Vgs - Vth at full input (V) | M1, M2 Vds - Vdsat (V) | Supply (uA) | Imbalance (%) | sqrt(k3/k5) least | sqrt(k3/k5) greatest |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 0.234 | 0.123 | 2.179 | 0.439 | 0.581 | 2.090 | 305 | 0.00 | 0.712 | 0.719 |
| tt_m40 | 0.253 | 0.133 | 1.976 | 0.485 | 0.535 | 2.050 | 360 | 0.00 | 0.717 | 0.723 |
| tt_125 | 0.216 | 0.105 | 2.501 | 0.354 | 0.662 | 2.094 | 257 | 0.00 | 0.723 | 0.734 |
| ss_m40 | 0.205 | 0.090 | 1.999 | 0.531 | 0.490 | 2.122 | 329 | 0.00 | 0.720 | 0.725 |
| ss_125 | 0.168 | 0.063 | 2.529 | 0.399 | 0.619 | 2.146 | 241 | 0.00 | 0.725 | 0.736 |
| ff_m40 | 0.301 | 0.179 | 1.957 | 0.438 | 0.583 | 1.972 | 397 | 0.00 | 0.713 | 0.719 |
| ff_125 | 0.264 | 0.151 | 2.474 | 0.308 | 0.708 | 2.038 | 276 | 0.00 | 0.719 | 0.731 |

Every line of the headroom budget holds at every corner. Each device is saturated at both ends of the VC range and at full input, M1 and M2 still conduct at VC = 1.3 V with the full input against them, and the input pair has twice the overdrive that full steering needs. The least margin is that of M9 and M10 at ss and 125 C (63 mV at VC = 1.3 V). The supply current in this table is that of the operating point. The supply row of the specification has its own bench, which is not built yet (pending `transconductor:spec:supply_current`).

The bench figures have hand checks in `make test`:

| Test | Check |
|---|---|
| `op_m12_hand` | Vsd of M12 from the node voltages equals the device's own Vds, and Vdsat lies between Vov / 1.6 and Vov |
| `op_tail_both_orders` | narrowing either tail moves the least margin by the same amount |
| `op_imbalance_clean` | the clean cell reads under 1 %, equal to the imbalance taken from the voltage across the loads |
| `op_imbalance_m2_wide`, `op_imbalance_m1_wide` | M2 or M1 widened to 4 um reads 66 %, within 5 points of the square-law estimate of 66.7 % |
| `op_k35_root_replica_forward`, `op_k35_root_replica_reversed` | sqrt(k3/k5) lies within 5e-4 of gm3/gm5 of copies of M3 and M5 held at the same node voltages, with the VC points in both orders |
| `op_m6m7_halved_ss_125` | M6 and M7 at 4 um take the M9 margin at ss and 125 C from 0.063 V to -0.033 V |
| `margins_temperature_sense` | the supply current falls and Vgs - Vth of M1 rises from tt_m40 to tt_125, so a margins run at the wrong temperature fails |

## Tuning

The tune testbench `xschem/tune_tb.sch` loads each output with 2 kohm to VDD and 50 fF to VSS and feeds V0 with 25 uA from VDD. It runs an AC analysis at VC = 1.3, 1.45, 1.6, 1.75 and 1.9 V and prints Gm at 1 MHz and the -3 dB bandwidth at each point. From these it prints:

| Figure | Meaning |
|---|---|
| `gm_ratio` | Gm at VC = 1.9 V over Gm at VC = 1.3 V |
| `bw_change_pct` | spread of the bandwidth over the five points, relative to the least |
| `bw_min_mhz` | least bandwidth |
| `gm_linearity_pct` | largest departure of Gm from its least-squares line over VC, relative to the line |
| `gm_sign` | 1 when the real part of Gm is positive at all five points, else -1 |

A response that never falls by 3 dB, or a Gm under the bench floor of 1 uS, reads as a bandwidth of 1 MHz (the bottom of the sweep) with a spread of 100 %. A dead cell therefore fails the bandwidth rows instead of passing them. A Gm under the floor at either end of the range gives a ratio of 0.

The bench figures are tested on ideal stand-in cells in `make test`. The bandwidth search is compared with a hand calculation of two real poles (500 MHz and the 1.59 GHz load pole) in `tune_bandwidth_hand`, and the linearity figure with a hand calculation in `tune_linearity_hand`. Two stand-ins whose Gm changes sign inside the VC range, one in each direction, must read `gm_sign = -1` (`tune_standin_sign_change`, `tune_standin_sign_change_mirror`).

On the schematic, `signoff sim signoff/transconductor.toml tune --schematic --corner C` of 24 December 2026 gave these figures for the hand sizes:

| Corner | gm_ratio | bw_change_pct | bw_min_mhz | gm_linearity_pct | gm_sign |
|---|---|---|---|---|---|
| tt_27 | 1.744 | 0.94 | 460.6 | 1.58 | 1 |
| tt_m40 | 1.855 | 1.01 | 501.1 | 1.79 | 1 |
| tt_125 | 1.642 | 0.85 | 396.3 | 1.32 | 1 |
| ss_m40 | 1.925 | 0.86 | 493.1 | 2.02 | 1 |
| ss_125 | 1.684 | 0.99 | 389.8 | 1.55 | 1 |
| ff_m40 | 1.794 | 1.30 | 508.4 | 1.59 | 1 |
| ff_125 | 1.607 | 1.15 | 402.9 | 1.15 | 1 |

## Layout

`make layout` runs `layout/transconductor.tcl` in batch Magic and writes `build/layout/transconductor.gds`. The script reads the sizes from `build/netlist/transconductor.spice` and draws every device with the PDK generator (`magic::gencell sg13g2::sg13_hv_nmos` and `sg13_hv_pmos`, one instance per device, with the fingers of the schematic as `nf`). The devices are placed in three rows:

| Row | Devices, left to right |
|---|---|
| bottom, NMOS | M1 M9 M0 M10 M2 |
| middle, NMOS | M5 M6 M7 M8 |
| top, PMOS in one n-well | M3 M12 M11 M4 |

Substrate ties (p+ bars with contacts) run below, between and above the NMOS rows and down both sides. An n+ tie ring in the n-well surrounds the PMOS row. Columns on a supply go straight down to the tie bar of their row on Metal1. Every other drain, source and gate is strapped on Metal3 and taken on Metal4 to a Metal5 trunk of its net. Trunks of pins run to the cell edge, where the pin is labelled on Metal5 (VDD and VSS on the Metal1 tie bars). Net D is drawn as two trunks, one for M6 and M7 and one for M11 and M12, joined by a single Metal4 link wire in a step of its own, so that the fault `link_ratio` can leave it out.

The script is split by job:

| File | Contents |
|---|---|
| `layout/transconductor.tcl` | the main, a list of named steps |
| `layout/draw.tcl` | Magic drawing helpers (devices, tie bars, via stacks, wires) |
| `layout/route.tcl` | the router, which picks trunk heights and wire columns in plain Tcl and is tested without Magic (`tests/route.test`) |
| `lib/umami/netlist.tcl` | the netlist reader and matched-group check, shared with the tool |

The script refuses a netlist that it cannot draw as planned and stops with the reason before any GDS is written. It refuses a device with `m` other than 1 (fingers are drawn as `nf`), a device of the floorplan that the netlist lacks, a device that has no place in the floorplan, and a matched group whose members differ.

After Magic writes the GDS, `layout/thick_oxide.py` (KLayout Python) adds one ThickGateOx rectangle in the top cell over the markers of the devices. It fails unless the merged marker is one polygon. If any step of `make layout` fails, make deletes the GDS (`.DELETE_ON_ERROR`), so that a later sign-off run cannot judge a stale file (test `make_failed_layout_leaves_no_gds`).

Matched placement (common centroid, dummies), the closed guard ring and the shielded VC line are not drawn yet (pending `umami:common_centroid`).

## Sign-off

`make signoff` runs `signoff run signoff/transconductor.toml`, which checks DRC and LVS, extracts the layout and runs the tune bench at every corner on the extracted netlist. The `signoff run` of the CI run in `doc/ci_time.md` found no violation in the DRC deck of the PDK, matched 13 devices and 8 ports in LVS, and extracted 81.4 fF of wiring capacitance and 293 wire resistors. The cell is 30.98 um by 25.41 um, 787.2 um2 by its bounding box, against the 20000 um2 of the area row. Its last line is `SIGNOFF OPEN`, because the rows listed in `signoff/pending` are not built yet.

## Tuning after extraction

The same run gave these tune figures on the extracted netlist (`build/signoff/transconductor/spec/values.csv`):

| Corner | gm_ratio | bw_change_pct | bw_min_mhz | gm_linearity_pct | gm_sign |
|---|---|---|---|---|---|
| tt_27 | 1.744 | 1.12 | 330.7 | 1.59 | 1 |
| tt_m40 | 1.853 | 1.28 | 362.7 | 1.81 | 1 |
| tt_125 | 1.641 | 0.98 | 281.6 | 1.33 | 1 |
| ss_m40 | 1.925 | 0.96 | 355.1 | 2.04 | 1 |
| ss_125 | 1.684 | 0.73 | 275.0 | 1.56 | 1 |
| ff_m40 | 1.793 | 1.51 | 371.0 | 1.60 | 1 |
| ff_125 | 1.607 | 1.34 | 288.2 | 1.16 | 1 |

Gm and its ratio are as on the schematic, while the bandwidth falls by 27 to 29 %. The wiring adds 11 to 12 fF to each of nodes X and Y, where the pole of the cell lies (summed from the extracted netlist of the same run). The bandwidth prediction must include this wiring (pending `transconductor:spec:bw_prediction`). Every row that the tune bench feeds holds at every corner with margin. The least ratio is 1.607 against 1.4, the least bandwidth 275 MHz against 50 MHz, and the largest spread 1.51 % against 10 %.

With the link of net D left out (the fault `link_ratio`, which the same run applies to a copy of the sources), the input pair has no tail. Gm falls under the floor of the bench, gm_ratio reads 0 at all seven corners, and the gm_tuning_ratio row fails, as the fault entry expects.
