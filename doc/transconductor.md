# Transconductor

The cell is the linear, constant-bandwidth transconductor of Klumperink, van der Zwan and Seevinck ("CMOS variable transconductance circuit with constant bandwidth", section "Operation of linear transconductor"). A PMOS input pair (M3, M4) drives two NMOS diodes (M5, M8), each sharing a tail with a device whose gate is on VC (M6, M7). Nodes X and Y then sit at VC plus and minus a scaled copy of the input, and the square-law pair M1, M2 turns them into output currents whose difference is linear in the input, with a Gm set by VC. The drains of M6 and M7 feed the diode M11, which mirrors into M12 as the tail of the input pair, so all three tails follow the bias current at V0. The pole lies at X and Y and depends on the bias alone, so the bandwidth does not move with VC.

Every device is a 3.3 V device of the IHP SG13G2 kit, and the schematic is `xschem/transconductor.sch`. The plan's text speaks of fourteen transistors, but its device table names thirteen, M0 to M12, and the cell has those thirteen; LVS matches 13 devices.

## Pins

| Pin | Direction | Function |
|---|---|---|
| INP, INN | input | differential input, common mode 1.6 V |
| OUTP, OUTN | output | drains of M1 and M2, which sink current from loads returned to VDD |
| VC | input | Gm control, 1.3 V to 1.9 V |
| V0 | bias | gate of M0, M9 and M10, fed with 25 uA from VDD |
| VDD | supply | 3.3 V |
| VSS | ground | sources and substrate |

A positive INP - INN lowers the current in M1, so v(OUTP) - v(OUTN) rises across the loads. Gm is (IOUTN - IOUTP) / (VINP - VINN) and is positive.

## Sizes

These are hand sizes. The sizing tool will rewrite them.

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

The input pair was widened until M12 kept its saturation margin at ss and 125 C, the corner of largest threshold and least mobility, while sqrt(2) Vov3 stayed well above the 0.2 V peak input. M1 and M2 are long (2 um) because a longer device follows the square law more closely at the cold corners, which holds the tuning ratio there. M5 to M8 were scaled with the input pair so that sqrt(k3/k5) stays near 1.3. The bias diode M0 has half the width of a tail, so each tail carries twice the bias, 50 uA at tt.

## Operating-point margins

The bench `xschem/op_tb.sch` sets the DC operating point at VC = 1.3 V and 1.9 V, each with no input and with 0.2 V of differential input in both directions, and takes the least margin of each device over these six points. `make margins` runs it at every corner of the specification and writes `build/margins/margins.md`. The table below is from the run of 24 December 2026 on the hand sizes above.

| Corner | M12 Vsd - Vdsat (V) | M9, M10 Vds - Vdsat (V) | Steering margin sqrt(2) Vov3 / 0.2 V | M3, M4 Vsd - Vdsat at full input (V) | M1, M2 Vgs - Vth at full input (V) | M1, M2 Vds - Vdsat (V) | Supply (uA) |
|---|---|---|---|---|---|---|---|
| tt_27 | 0.234 | 0.123 | 2.179 | 0.439 | 0.581 | 2.090 | 305 |
| tt_m40 | 0.253 | 0.133 | 1.976 | 0.485 | 0.535 | 2.050 | 360 |
| tt_125 | 0.216 | 0.105 | 2.501 | 0.354 | 0.662 | 2.094 | 257 |
| ss_m40 | 0.205 | 0.090 | 1.999 | 0.531 | 0.490 | 2.122 | 329 |
| ss_125 | 0.168 | 0.063 | 2.529 | 0.399 | 0.619 | 2.146 | 241 |
| ff_m40 | 0.301 | 0.179 | 1.957 | 0.438 | 0.583 | 1.972 | 397 |
| ff_125 | 0.264 | 0.151 | 2.474 | 0.308 | 0.708 | 2.038 | 276 |

Every line of the headroom budget holds at every corner: each device is saturated at both ends of the VC range and at full input, M1 and M2 still conduct at VC = 1.3 V with the full input against them, and the input pair has twice the overdrive that full steering needs. The least margin is that of M9 and M10 at ss and 125 C (63 mV at VC = 1.3 V). The supply current here is the operating point's own and is not the supply row of the specification, which has its own bench (pending).

The M12 figure of the bench was compared with a hand reading at tt and 27 C: the test `op_m12_hand` checks that Vsd from the node voltages equals the device's own Vds and that Vdsat lies between Vov / 1.6 and Vov.

## Tuning

The tune bench `xschem/tune_tb.sch` loads each output with 2 kohm to VDD and 50 fF to VSS, feeds V0 with 25 uA from VDD, and runs an AC analysis at VC = 1.3, 1.45, 1.6, 1.75 and 1.9 V. It prints Gm at 1 MHz, the bottom of the sweep, and the -3 dB bandwidth at each point, and from them:

| Figure | Meaning |
|---|---|
| `gm_ratio` | Gm at VC = 1.9 V over Gm at VC = 1.3 V |
| `bw_change_pct` | spread of the bandwidth over the five points, relative to the least |
| `bw_min_mhz` | least bandwidth |
| `gm_linearity_pct` | largest departure of Gm from its least-squares line over VC, relative to the line |
| `gm_sign` | 1 when the real part of Gm is positive at all five points, else -1 |

A response that never falls by 3 dB, or a Gm under the bench's floor of 1 uS, reads as a bandwidth of 1 MHz, the bottom of the sweep, with a spread of 100 %, so that a dead cell fails the bandwidth rows instead of passing them. A Gm under the floor at either end of the range gives a ratio of 0.

On the schematic (`signoff sim signoff/transconductor.toml tune --schematic --corner C`, run on 24 December 2026) the hand sizes gave:

| Corner | gm_ratio | bw_change_pct | bw_min_mhz | gm_linearity_pct | gm_sign |
|---|---|---|---|---|---|
| tt_27 | 1.744 | 0.94 | 460.6 | 1.58 | 1 |
| tt_m40 | 1.855 | 1.01 | 501.1 | 1.79 | 1 |
| tt_125 | 1.642 | 0.85 | 396.3 | 1.32 | 1 |
| ss_m40 | 1.925 | 0.86 | 493.1 | 2.02 | 1 |
| ss_125 | 1.684 | 0.99 | 389.8 | 1.55 | 1 |
| ff_m40 | 1.794 | 1.30 | 508.4 | 1.59 | 1 |
| ff_125 | 1.607 | 1.15 | 402.9 | 1.15 | 1 |

The bench's bandwidth search was compared with a hand calculation of two real poles (500 MHz and the 1.59 GHz load pole) on an ideal stand-in cell, in the test `tune_bandwidth_hand`, and its linearity figure with a hand calculation in `tune_linearity_hand`.

## Layout

`layout/transconductor.tcl` is a batch Magic script. It reads the sizes from `build/netlist/transconductor.spice` with the package `umami::netlist`, draws every device with the kit's generator (`magic::gencell sg13g2::sg13_hv_nmos` and `sg13_hv_pmos`, one instance per device, the fingers of the schematic as `nf`), and places them in three rows:

| Row | Devices, left to right |
|---|---|
| bottom, NMOS | M1 M9 M0 M10 M2 |
| middle, NMOS | M5 M6 M7 M8 |
| top, PMOS in one n-well | M3 M12 M11 M4 |

Substrate ties (p+ bars with contacts) run below, between and above the NMOS rows and down both sides; an n+ tie ring in the n-well surrounds the PMOS row. Columns on a supply go straight down to their row's tie bar on Metal1. Every other drain, source and gate is strapped on Metal3 and taken on Metal4 to a Metal5 trunk of its net; trunks of pins run to the cell edge, where the pin is labelled on Metal5 (VDD and VSS on the Metal1 tie bars). Net D is drawn as two trunks, one for M6 and M7 and one for M11 and M12, joined by a single Metal4 link wire. The link is drawn by its own step of the script (`link_net_d`), so that the fault `link_ratio` opens it by leaving out one call. The trunk heights and column positions are chosen by `layout/route.tcl`, which makes no Magic call and is tested in plain `tclsh` (`tests/route.test`), and the Magic drawing helpers are in `layout/draw.tcl`. After Magic writes the GDS, `layout/thick_oxide.py` (KLayout Python) adds one ThickGateOx rectangle in the top cell over the per-device markers, so one marker covers every device, and fails unless the merged marker is one polygon.

The script refuses a netlist that it cannot draw as planned, and stops with the reason before any GDS is written. It refuses a device with `m` other than 1 (fingers are drawn as `nf`), a planned device that the netlist lacks, a device that has no place in the floorplan, and a matched group whose members differ in model, `w`, `l`, `ng` or `m`. The matched groups are M1/M2, M3/M4, M5/M6/M7/M8, M9/M10 and M11/M12.

Matched placement (common centroid, dummies), the closed guard ring and the shielded VC line come later (pending `umami:common_centroid`).

The `signoff run signoff/transconductor.toml` of 24 December 2026, on the sources of commit ceb8365, found no violation in the kit's DRC deck, matched 13 devices and 8 ports in LVS, and extracted 80.7 fF of wiring capacitance and 293 wire resistors. The cell is 30.98 um by 25.41 um, 787.2 um2 by its bounding box, against the 20000 um2 of the area row.

## Tuning after extraction

The same run extracted wiring capacitance and resistance (`parasitics = "rc"`: 80.7 fF and 293 resistors) and simulated the tune bench on that netlist at every corner (`build/signoff/transconductor/spec/values.csv`):

| Corner | gm_ratio | bw_change_pct | bw_min_mhz | gm_linearity_pct | gm_sign |
|---|---|---|---|---|---|
| tt_27 | 1.744 | 1.07 | 333.1 | 1.59 | 1 |
| tt_m40 | 1.853 | 1.26 | 365.2 | 1.81 | 1 |
| tt_125 | 1.641 | 0.96 | 283.7 | 1.33 | 1 |
| ss_m40 | 1.925 | 0.95 | 357.5 | 2.04 | 1 |
| ss_125 | 1.684 | 0.72 | 277.0 | 1.57 | 1 |
| ff_m40 | 1.793 | 1.46 | 373.6 | 1.60 | 1 |
| ff_125 | 1.607 | 1.32 | 290.3 | 1.16 | 1 |

Gm and its ratio are as on the schematic, while the bandwidth falls by 26 to 29 %: the wiring adds about 11 fF to each of nodes X and Y (summed from the extracted netlist of the same run), where the pole of the cell lies. This is the effect of finding R1 and is what the bandwidth prediction must include (pending `transconductor:spec:bw_prediction`). Every row that the tune bench feeds holds at every corner with margin: the least ratio is 1.607 against 1.4, the least bandwidth 277 MHz against 50 MHz, the largest spread 1.46 % against 10 %. The wire resistance changes these figures by under 1 % against the capacitance-only extraction of the clean-clone CI run of commit 27e20dd (bandwidth 334.9 MHz at tt_27 there, 333.1 MHz here).

With the link open (the fault `link_ratio`, `signoff sim signoff/transconductor.toml tune --corner C` on a patched copy of the sources of commit ceb8365, 24 December 2026) the input pair has no tail: Gm is 0.30 to 0.40 nS at every VC point and corner, under the bench's floor, so gm_ratio reads 0, bw_min_mhz 1 and gm_linearity_pct 100 at all seven corners, and gm_tuning_ratio fails.
