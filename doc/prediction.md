# Predicting Gm and bandwidth

`umami-gm predict` runs an operating point of the sized cell at every corner of the specification and turns it into the Gm and the -3 dB bandwidth that the tune bench should measure. The bandwidth includes the wiring of the extracted layout. The specification holds both figures to within 20 % of ngspice after extraction at every corner (rows gm_prediction and bw_prediction), and the prediction is committed as `design/transconductor.predicted.csv`, so a change of the cell that the prediction does not follow fails sign-off.

## Running the prediction

```
make predict
```

`make predict` writes the netlists, runs `signoff extract signoff/transconductor.toml` (which writes `build/extracted/transconductor.spice`) and then `umami-gm predict`, which writes `build/design/transconductor.predicted.csv`. The command reads:

| Input | Default | Used for |
|---|---|---|
| `--cell` | `build/netlist/transconductor.spice` | the sized cell, and W and L of M1 |
| `--bench` | `build/netlist/tune_tb.spice` | vcm, ibias, the VC range, rload and cload from the `.param` line of the CONDITIONS block |
| `--extracted` | `build/extracted/transconductor.spice` | the wiring of each net and the drawn junction areas of each device |
| `--fit` | `tests/cases/squarelaw.csv` | k' and Vth of M1 |
| corners | every corner of `signoff/transconductor.limits.toml` | which corners to run |

Each corner runs as one ngspice process with one thread in its own folder, `build/design/predict/CORNER/` (the cell with the drawn areas `drawn.spice`, deck, `.spiceinit` and `ngspice.out`), and `--jobs N` sets how many run at once. Each corner takes about half a second. An input that is missing or unreadable stops the command with the file, line and reason, and nothing is written. For example a netlist whose X has no capacitor stops with `build/extracted/transconductor.spice: net X has no capacitor`.

When you accept a new prediction, type `make install-prediction` (`umami-gm predict --install`), which copies it over `design/transconductor.predicted.csv`, and commit it. CI never installs. It runs `make compare-prediction`, which rebuilds the prediction and holds the committed copy to it with `umami-gm compare` (relative 1e-3 per value, as for the tables in `doc/tables.md`). The prediction comes from ngspice, whose last digits can differ between machines, so it is compared within a tolerance instead of byte for byte. A stale prediction, after a resize or a new layout, fails CI here before sign-off runs.

## How each figure is predicted

At each corner the operating point is taken at the five VC points of the tune bench (1.2, 1.35, 1.5, 1.65 and 1.8 V) with the bench's bias, input common mode and 2 kohm loads, and at the middle of the VC range with 0.5, 1 and 2 times the bias current.

### Gm

    Gm = 4 k1 (VC - Vth1) sqrt(k3/k5)

k1 and Vth1 are read from the square-law fit of M1's geometry (2/2 um, Vsb = 0, overdrive window 0.5 V to 1.4 V) at the corner, with k1 = (k'/2) W1/L1, so that Id = k1 (Vgs - Vth)^2. sqrt(k3/k5) is gm3/gm5 from the operating point, because M3 and M5 carry the same current at rest.

### Capacitances

Each capacitance is taken once from the PSP outputs of the operating point, as in the device tables:

| Capacitance | PSP outputs |
|---|---|
| Cgs | `cgs` + `cgsol` (intrinsic and overlap) |
| Cgd | `cgd` + `cgdol` (intrinsic and overlap) |
| Csb | `cjs` + `cbs` (junction and intrinsic) |
| Cdb | `cjd` + `cbd` (junction and intrinsic) |

The junction areas are those of the layout (see Drawn junction areas below), except for the bandwidth without wiring, which keeps those that the kit's device subcircuit gives for the schematic's W and ng.

### The pole of eq. 5

The bare pole of "CMOS variable transconductance circuit with constant bandwidth" (section "Bandwidth properties", eq. 5) is kept in its own column:

    bare pole = gm5 / (2 pi C5),   C5 = Cgs5 + 0.5 (2 Csb5 + Cdb9) + 2 (Cgs1 + Cdb3 + Cdb5)

The weights come from the half circuit. A current into X splits between M5 and M6, so capacitance at X counts twice, capacitance at S1 counts half, and Cgs5, which lies between X and S1, stands for the mean of Cgs5 and Cgs6 at S1.

### The bandwidth

The predicted bandwidth is the -3 dB point of two real poles:

    CX   = C5 + 2 (Cgd3 + Cgd1 (1 + gm1 RL) + WX) + 0.5 WS
    Cout = CL + Cdb1 + Cgd1 + Wout
    pole X = gm5 / (2 pi CX),   output pole = 1 / (2 pi RL Cout)

WX is the mean wiring of X and Y, WS that of S1 and S2 and Wout that of OUTP and OUTN, because each pair stands for one half circuit. Cgd3 is the gate-drain capacitance of the input pair at X, and Cgd1 is taken at X with its Miller gain gm1 RL. The -3 dB point f of the two poles p1 and p2 solves (1 + f^2/p1^2)(1 + f^2/p2^2) = 2.

The weights were checked against ngspice (test `predict_weights_simulated`), with the capacitances of the schematic's own areas because the bench simulates the schematic. 10 fF added to both X and Y of the schematic at tt_27 and VC = 1.2 V lowered the bandwidth of the tune bench to 0.7870 of its value, against 0.7904 predicted. The same on S1 and S2 gave 0.9419 against 0.9383, and on both outputs 0.9727 against 0.9758. Halving the X weight or doubling the S1 weight would predict 0.8835 for those cases.

### Wiring

The wiring of each net is summed from the netlist that `signoff extract` writes. That netlist keeps the case of the ports (OUTP) and writes internal nets in lower case (x, s1), and with `parasitics = "rc"` it splits each net into pieces named NET__* (for example `x__a_n5494_172n3`). The sum therefore matches net names without regard to case, takes every piece, and counts each capacitor on both of its nets, whatever the other net is. A capacitor between two pieces of one net counts only in the total. The command stops with the file and the net when one of X, Y, S1, S2, OUTP and OUTN carries no capacitor, because a sum on the schematic's names (X in upper case) finds 0 fF on X where the layout carries 21.6 fF.

The present layout carries this wiring (fF), which the command prints and writes in the header of the prediction. The command also prints the wiring of every net of the extraction on one line, largest first.

| X | Y | S1 | S2 | OUTP | OUTN | all nets |
|---|---|---|---|---|---|---|
| 21.561 | 19.870 | 21.519 | 22.333 | 5.667 | 5.970 | 166.767 |

signoff reported 166.767 fF (`transconductor.wiring_fF`) for the same layout in the CI run of commit f8443ba. The test case `tests/cases/extracted_wiring.spice` keeps every capacitor of the extraction of the earlier single-row layout, for which signoff reported 138.2059 fF, and the test `predict_wiring_total_signoff` holds the sum over that case to it.

### Drawn junction areas

The schematic's devices carry no junction areas, so the kit's device subcircuit computes them from W and ng: for an even ng it gives the drain 0.19 um times W. The layout splits every device over two rows, so a one-finger half of M1, M2 or M5 to M8 ends its chain on both sides and is drawn with about 0.34 um times W on each side. The prediction therefore reads the areas and perimeters (`as`, `ad`, `ps`, `pd`) of every finger in the extracted netlist, the same file that the wiring comes from.

Each finger line belongs to the device of the cell whose model and gate net match and whose drain and source nets match as a set. The nets are compared by their base, the name before the first `__`, in lower case, as for the wiring. A finger written with drain and source the other way round gives its `ad` and `pd` to the device's source and its `as` and `ps` to the drain. A dummy, with every terminal on VSS or VDD, belongs to no device. The areas and perimeters of each device are summed over its fingers and divided by m. The command stops with the file, the line and the reason for a device of the cell without a finger, a finger that matches no device or two, an area that is missing, garbled or negative, a device whose count of fingers is not ng times m, and a device with no drawn `as` or `ad`, for which the model would compute areas of its own.

The deck of each corner holds two instances on benches of their own. The first is a copy of the cell, `transconductor_drawn` in `drawn.spice` of the corner's folder, with `as`, `ad`, `ps` and `pd` added to every device line. The model takes given areas as totals for the whole device, with no adjustment for ng, and the command stops if the model reports other areas for any device than those it was given. The second is the schematic's cell as it is, and the netlist of the schematic is never written. The rows take the capacitances, the poles and `bw_mhz` from the drawn instance, and `bw_unwired_mhz` from the schematic's instance without wiring, so that it stays the figure to compare with the tune bench on the schematic.

The command prints the drawn areas of M1, M3, M5 and M9 against those the model computes. On the extraction of the matched placement (the layout of commit f8443ba, with the wiring of the table above) `umami-gm predict` printed:

| Device | Drawn as (um2) | Drawn ad (um2) | Drawn ps (um) | Drawn pd (um) | Model as (um2) | Model ad (um2) | Model ps (um) | Model pd (um) |
|---|---|---|---|---|---|---|---|---|
| M1 | 0.68 | 0.68 | 5.36 | 5.36 | 0.68 | 0.38 | 5.36 | 2.76 |
| M3 | 2.88 | 2.88 | 18.88 | 18.88 | 2.88 | 2.28 | 18.88 | 14.28 |
| M5 | 2.72 | 2.72 | 17.36 | 17.36 | 2.72 | 1.52 | 17.36 | 8.76 |
| M9 | 13.68 | 17.28 | 76.56 | 101.8 | 15.48 | 13.68 | 89.16 | 76.56 |

In the same run the drawn areas raised Cdb5 at tt_27 and VC = 1.2 V from 1.142 fF (the committed prediction of commit f8443ba, with the schematic's areas) to 2.129 fF, and lowered `bw_mhz` there from 237.0 MHz to 228.6 MHz. The tune bench measured 228.1 MHz after extraction at that point in the study of commit f8443ba.

## The prediction file

`design/transconductor.predicted.csv` begins with a line that names `umami-gm predict` as its generator, and its header names the corners, the cell, M1, the fit, the bench conditions, the extracted netlist and the wiring. It holds one row per corner and point. Rows with `sweep` = `vc` are the five points of the tune bench (`point` 1 to 5). Rows with `sweep` = `bias` are the bias sweep at mid VC (`point` 1 to 3 at 0.5, 1 and 2 times the bias), which the behavioural model fits.

| Column | Unit | Meaning |
|---|---|---|
| `ibias_ua`, `vc_v` | uA, V | bias current into V0 and the control voltage |
| `v0_v` | V | voltage at V0 |
| `k1_ua_per_v2`, `vth1_v` | uA/V2, V | square-law fit of M1 at the corner |
| `k35_root` | | gm3/gm5 |
| `gm_us` | uS | predicted Gm |
| `gm5_us`, `gm1_us` | uS | gm of M5 and M1 |
| `cgs5_ff` ... `cdb1_ff` | fF | the nine capacitances of the formulas, with the drawn junction areas |
| `bare_pole_mhz` | MHz | pole of eq. 5, with the drawn junction areas |
| `x_pole_mhz`, `out_pole_mhz` | MHz | pole of X and output pole, with the drawn junction areas and wiring |
| `bw_mhz` | MHz | predicted bandwidth, with the drawn junction areas and wiring |
| `bw_unwired_mhz` | MHz | the bandwidth with the schematic's own junction areas and without wiring, for the schematic |

## The prediction rows

The tune bench prints Gm and the bandwidth at each VC point (`gm_us_1` to `gm_us_5`, `bw_mhz_1` to `bw_mhz_5`). After each run, signoff calls its post script, `tclsh benches/tune_post.tcl`, which reads those figures from the run's `run.log`, the rows of the committed prediction at `SIGNOFF_CORNER`, and prints:

| Figure | Meaning |
|---|---|
| `gm_error_pct` | largest abs(predicted - simulated) / simulated of Gm over the five VC points, in % |
| `bw_error_pct` | the same for the bandwidth |

The script reads the committed prediction, never one built in the run, so a planted fault cannot move it. A simulated figure of zero reads as an error of 1e9 %, and the dead cell's bandwidth of 1 MHz (the bottom of the sweep) as an error of tens of thousands of %. A prediction file without the run's corner or a VC point, a file that the reader refuses, and a run without one of the ten figures stop the script with exit status 1 and the reason.

Two planted faults are caught by gm_prediction. `link_gm` opens the link of net D in the layout, as `link_ratio` does, and the cell falls dead. `k3k5_gm` widens M3 and M4 four times in the schematic (`tests/faults/k3k5_wide_pair.patch`), which roughly doubles Gm while the committed prediction stays as it was.

## Prediction against simulation

`make prediction-study` runs `signoff sim signoff/transconductor.toml tune` at every corner after extraction and on the schematic (`--schematic`), compares the figures with the committed prediction and writes `build/prediction_study/prediction.md`. Errors below are signed, (predicted - simulated) / simulated. On the schematic the bandwidth is compared with `bw_unwired_mhz`, after extraction with `bw_mhz`. The eq. 5 column compares the bare pole with the extracted bandwidth.

The tables below come from `make prediction-study` on the sources of commit 7c72a8b (the matched placement of `doc/layout.md`, with the drawn junction areas, and the committed prediction of that commit).

| Corner | Gm error, schematic (%) | Gm error, extracted (%) | Bandwidth error, schematic (%) | Bandwidth error, extracted (%) | Eq. 5 pole error, extracted (%) |
|---|---|---|---|---|---|
| tt_27 | +7.2 | +7.2 | +3.2 | +1.9 | +96.1 |
| tt_m40 | -3.5 | -3.5 | +3.3 | +1.9 | +96.8 |
| tt_125 | +9.2 | +9.2 | +2.9 | +1.7 | +94.3 |
| ss_m40 | -3.9 | -3.9 | +3.4 | +1.8 | +96.2 |
| ss_125 | +9.2 | +9.1 | +2.9 | -1.7 | +93.6 |
| ff_m40 | +3.9 | +3.9 | +3.1 | +1.9 | +97.1 |
| ff_125 | +9.3 | +9.3 | +2.7 | +1.7 | +94.7 |

Every corner meets 20 % on both rows, and no corner is listed as a miss. The `signoff run` of the clean-clone CI run of commit 7c72a8b measured gm_prediction from 3.53 % to 9.30 % (worst at ff_125) and bw_prediction from 1.65 % to 1.92 % (worst at tt_m40). The CI run of commit f8443ba, whose prediction took the schematic's junction areas, measured bw_prediction from 5.02 % to 5.59 %.

The Gm error grows toward the top of the VC range at the hot corners, where VC - Vth1 reaches 1.3 V. The square law rises linearly with VC there, while the mobility of M1 falls with its overdrive, and the simulated Gm bends (gm_linearity 1.2 % to 2.0 %). At the cold corners the fitted Vth1 sits high and the error changes sign over the range. The bandwidth is predicted 3 % high on the schematic and within -1.7 % to +1.9 % after extraction. In the matched placement every one-finger half of M1, M2 and M5 to M8 ends its chain on both sides, and such a strip is drawn about 0.34 um times W against 0.19 um times W in the model, so the prediction takes the drawn junction areas (section Drawn junction areas). With the schematic's areas, the study of commit f8443ba read the bandwidth 2 % to 6 % high after extraction. The bare pole of eq. 5 reads 12 % to 23 % above the schematic's bandwidth and 94 % to 97 % above the extracted one, because it leaves out the overlap of M3, the Miller part of Cgd1, the output pole and the wiring.

The single-row layout before the matched placement (commit 1760686) read a bandwidth error of -3.4 % to -6.3 % after extraction, with 12.6 fF of wiring on X.

### Per corner

| Corner | VC (V) | Gm schematic (uS) | Gm extracted (uS) | Gm predicted (uS) | Bandwidth schematic (MHz) | Predicted without wiring (MHz) | Bandwidth extracted (MHz) | Predicted (MHz) | Eq. 5 pole (MHz) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 1.200 | 85.43 | 85.45 | 86.33 | 401.3 | 405.7 | 228.1 | 228.6 | 438.2 |
| tt_27 | 1.350 | 106.87 | 106.92 | 108.57 | 400.9 | 411.1 | 229.2 | 232.2 | 445.6 |
| tt_27 | 1.500 | 127.08 | 127.14 | 130.72 | 402.7 | 415.1 | 231.0 | 234.9 | 451.4 |
| tt_27 | 1.650 | 145.85 | 145.91 | 152.79 | 405.4 | 418.3 | 232.9 | 237.3 | 456.4 |
| tt_27 | 1.800 | 162.97 | 163.03 | 174.76 | 408.3 | 421.1 | 234.9 | 239.4 | 460.7 |
| tt_m40 | 1.200 | 110.38 | 110.41 | 106.51 | 436.0 | 443.1 | 251.7 | 252.6 | 485.6 |
| tt_m40 | 1.350 | 142.67 | 142.72 | 138.90 | 436.7 | 449.1 | 253.4 | 256.7 | 494.4 |
| tt_m40 | 1.500 | 173.53 | 173.58 | 171.20 | 439.3 | 453.6 | 255.6 | 260.0 | 501.2 |
| tt_m40 | 1.650 | 202.26 | 202.31 | 203.38 | 442.6 | 457.4 | 257.9 | 262.8 | 507.1 |
| tt_m40 | 1.800 | 228.31 | 228.35 | 235.45 | 446.1 | 460.5 | 260.2 | 265.2 | 512.2 |
| tt_125 | 1.200 | 63.60 | 63.61 | 66.50 | 345.4 | 346.0 | 193.3 | 192.5 | 366.1 |
| tt_125 | 1.350 | 76.95 | 76.99 | 80.52 | 344.2 | 351.0 | 193.8 | 195.6 | 372.6 |
| tt_125 | 1.500 | 89.45 | 89.49 | 94.46 | 345.5 | 354.6 | 195.1 | 197.9 | 377.6 |
| tt_125 | 1.650 | 101.10 | 101.15 | 108.34 | 347.5 | 357.5 | 196.6 | 199.8 | 381.6 |
| tt_125 | 1.800 | 111.83 | 111.87 | 122.13 | 350.0 | 359.8 | 198.2 | 201.5 | 385.1 |
| ss_m40 | 1.200 | 94.55 | 94.55 | 90.90 | 429.6 | 432.8 | 245.6 | 244.5 | 468.5 |
| ss_m40 | 1.350 | 125.04 | 125.07 | 120.90 | 428.7 | 439.8 | 246.6 | 249.1 | 478.3 |
| ss_m40 | 1.500 | 154.11 | 154.16 | 150.82 | 430.7 | 444.6 | 248.7 | 252.4 | 485.4 |
| ss_m40 | 1.650 | 181.15 | 181.20 | 180.66 | 433.5 | 448.5 | 250.9 | 255.3 | 491.3 |
| ss_m40 | 1.800 | 205.59 | 205.64 | 210.40 | 436.7 | 451.7 | 253.0 | 257.7 | 496.4 |
| ss_125 | 1.200 | 56.05 | 56.04 | 58.87 | 341.3 | 337.0 | 189.3 | 186.1 | 352.5 |
| ss_125 | 1.350 | 68.88 | 68.91 | 72.02 | 338.0 | 343.0 | 188.8 | 189.6 | 360.1 |
| ss_125 | 1.500 | 80.71 | 80.75 | 85.11 | 338.6 | 346.9 | 189.9 | 192.1 | 365.3 |
| ss_125 | 1.650 | 91.69 | 91.72 | 98.14 | 340.2 | 349.9 | 191.2 | 194.0 | 369.5 |
| ss_125 | 1.800 | 101.75 | 101.79 | 111.10 | 342.4 | 352.3 | 192.6 | 195.7 | 372.9 |
| ff_m40 | 1.200 | 128.28 | 128.32 | 124.61 | 443.5 | 452.7 | 258.3 | 260.6 | 502.3 |
| ff_m40 | 1.350 | 162.57 | 162.63 | 159.60 | 445.3 | 458.1 | 260.5 | 264.5 | 510.3 |
| ff_m40 | 1.500 | 195.37 | 195.43 | 194.46 | 448.4 | 462.3 | 262.9 | 267.6 | 516.9 |
| ff_m40 | 1.650 | 225.98 | 226.03 | 229.19 | 451.9 | 465.9 | 265.4 | 270.4 | 522.7 |
| ff_m40 | 1.800 | 253.85 | 253.87 | 263.77 | 455.6 | 468.9 | 267.8 | 272.8 | 527.8 |
| ff_125 | 1.200 | 72.03 | 72.06 | 75.33 | 350.8 | 354.4 | 198.1 | 198.8 | 379.1 |
| ff_125 | 1.350 | 86.09 | 86.13 | 90.34 | 351.0 | 358.8 | 199.2 | 201.6 | 385.1 |
| ff_125 | 1.500 | 99.37 | 99.42 | 105.27 | 352.9 | 362.1 | 200.7 | 203.9 | 389.8 |
| ff_125 | 1.650 | 111.82 | 111.87 | 120.10 | 355.3 | 364.9 | 202.4 | 205.8 | 393.8 |
| ff_125 | 1.800 | 123.31 | 123.36 | 134.83 | 358.0 | 367.1 | 204.0 | 207.4 | 397.2 |

## Faults on the patched copies

The figures of this section come from the single-row layout of commit 1760686, except where a later run is named. Each fault entry was run with `signoff sim signoff/transconductor.toml tune` at every corner on a copy of the sources with its patch applied and its build run. Under `k3k5_gm` the tune bench read Gm of 99.7 uS (ss_125, VC = 1.2 V) to 456.8 uS (ff_m40, VC = 1.8 V), 1.77 to 1.80 times the clean cell, and gm_error_pct of 41.0 % (ff_125) to 46.5 % (ss_m40). bw_error_pct read 14.0 % (ff_m40) to 18.9 % (ss_125), under its 20 % limit, because the wider pair also adds its Cdb3 and Cgd3 at X, and the tuning ratio stayed at 1.72 to 2.18. Under `link_gm` Gm read 4.5e-4 to 6.1e-4 uS at every point and corner, the bandwidth 1 MHz, and gm_error_pct 2.2e7 % to 5.6e7 %. On the matched placement, the CI run of commit f8443ba caught `k3k5_gm` with gm_prediction at 41.0 % to 46.5 % and `link_gm` at 4.4e7 % to 1.8e8 %.

## Tests

| Test | Checks |
|---|---|
| `predict_wiring_hand` | the sum of each pole net and of all nets over `tests/cases/extracted_pieces.spice`, eleven capacitors of the real extraction, against hand sums |
| `predict_wiring_any_case`, `predict_wiring_same_net` | names in either case find the same sums; a capacitor between two pieces of X counts only in the total |
| `predict_wiring_missing_net`, `predict_wiring_garbled_value`, `predict_wiring_negative_value`, `predict_wiring_missing_file` | refusals with the file, line and net |
| `predict_wiring_total_signoff` | the sum over every capacitor of the extraction against the 138.2059 fF that signoff reported |
| `predict_areas_hand` | the drawn areas and perimeters of M1, M5 and M9 over the fingers of `tests/cases/extracted_fingers.spice` against hand sums, with fingers of M9 of unequal `ad` and `as` written each way |
| `predict_areas_swapped_both_orders` | every finger of M9 written the other way round gives the same sums |
| `predict_areas_no_finger`, `predict_areas_unmatched_finger`, `predict_areas_garbled_value`, `predict_areas_finger_count` | refusals with the file, line and reason |
| `predict_areas_dummy`, `predict_areas_multiplier` | dummies belong to no device, and a line with one terminal off the supplies is refused; a device of m = 2 takes half the sums |
| `predict_drawn_cdb5_hand` | 1 pF more drawn `ad` on M5 raises Cdb5 at tt_27 by the bottom junction of the tt card, worked from its juncap parameters at V(X) of each VC point, within 2 %, and moves no other capacitance |
| `predict_poles_hand` | eq. 5, X and output capacitances, the three poles and the bandwidth of literal values against a hand calculation |
| `predict_poles_node_weights` | 1 fF more on each capacitance and each net moves only its own node, by its weight |
| `predict_committed_bandwidth_hand` | the committed bandwidth at tt_27 from its own capacitances and wiring, worked out apart from the tool |
| `predict_gm_hand`, `predict_committed_gm_fit` | Gm of literal values by hand, and k1, Vth1 and Gm of the committed rows against the fit |
| `predict_weights_simulated` | the weights of X, S1 and the outputs against ngspice with 10 fF added, with the schematic's own capacitances |
| `predict_run_two_corners` | a fresh run at tt_27 and ff_125 on `tests/cases/extracted_devices.spice` agrees with the committed rows in the columns that neither wiring nor drawn areas enter, runs one thread per corner, prints the wiring of every net and the drawn areas, writes the areas on every device line of its own cell and leaves the schematic's netlist as it was, and the bias sweep rises |
| `predict_refuses_kit`, `predict_refuses_missing_extraction`, `predict_refuses_device_table_as_fit`, `predict_install_needs_every_corner`, `predict_conditions_refused`, `predict_conditions_upper_case` | refused inputs, with nothing written, and `.PARAM` read in either case |
| `predict_reader_sweep`, `predict_reader_corner`, `predict_compare_tolerance`, `predict_compare_every_column` | the reader refuses an unknown sweep or corner; compare passes a change in the fifth digit and fails one of 2e-3 in any column |
| `predict_study_saved_runs` | the study's signed errors from saved runs of known figures |
| `post_largest_first_order`, `post_largest_second_order`, `post_last_point` | errors of 5 % and 10 % at two points in both orders read 10 %, the error is taken relative to the simulated figure, and the fifth point counts |
| `post_reads_own_corner`, `post_dead_cell` | each corner reads its own rows; a dead cell reads as a bad figure |
| `post_missing_corner`, `post_missing_point`, `post_garbled_prediction`, `post_missing_gm`, `post_missing_log`, `post_no_corner` | each stops the script with its reason |
| `jobs_limit_held`, `jobs_failed_run` | the runner keeps to its limit of runs at once and reports a failed ngspice run as failed |
