# Predicting Gm and bandwidth

`umami-gm predict` runs an operating point of the sized cell at every corner of the specification and turns it into the Gm and the -3 dB bandwidth that the tune bench should measure. The bandwidth includes the wiring of the extracted layout. The specification holds both figures to within 20 % of ngspice after extraction at every corner (rows gm_prediction and bw_prediction), and the prediction is committed as `design/transconductor.predicted.csv`, so a change of the cell that the prediction does not follow fails sign-off.

## Running the prediction

```
make predict
```

`make predict` writes the netlists, runs `signoff extract signoff/transconductor.toml` (which writes `build/extracted/transconductor.spice`) and then `umami-gm predict`, which writes `build/design/transconductor.predicted.csv`. The command reads:

| Input | Default | Used for |
|---|---|---|
| `--cell` | `build/netlist/transconductor.spice` | the sized cell |
| `--bench` | `build/netlist/tune_tb.spice` | vcm, ibias, the VC range, rload and cload from the `.param` line of the CONDITIONS block |
| `--extracted` | `build/extracted/transconductor.spice` | the wiring of each net and the drawn junction areas of each device |
| corners | every corner of `signoff/transconductor.limits.toml` | which corners to run |

Each corner runs as one ngspice process with one thread in its own folder, `build/design/predict/CORNER/` (the cell with the drawn areas `drawn.spice`, deck, `.spiceinit` and `ngspice.out`), and `--jobs N` sets how many run at once. Each corner takes about half a second. An input that is missing or unreadable stops the command with the file, line and reason, and nothing is written. For example a netlist whose X has no capacitor stops with `build/extracted/transconductor.spice: net X has no capacitor`.

When you accept a new prediction, type `make install-prediction` (`umami-gm predict --install`), which copies it over `design/transconductor.predicted.csv`, and commit it. CI never installs. It runs `make compare-prediction`, which rebuilds the prediction and holds the committed copy to it with `umami-gm compare` (relative 1e-3 per value, as for the tables in `doc/tables.md`). The prediction comes from ngspice, whose last digits can differ between machines, so it is compared within a tolerance instead of byte for byte. A stale prediction, after a resize or a new layout, fails CI here before sign-off runs.

## How each figure is predicted

At each corner the operating point is taken at the five VC points of the tune bench (1.2, 1.35, 1.5, 1.65 and 1.8 V) with the bench's bias, input common mode and 2 kohm loads, and at the middle of the VC range with 0.5, 1 and 2 times the bias current.

### Gm

    Gm = 4 k1 (VC - Vth1) gX

This is eq. 4 of "CMOS variable transconductance circuit with constant bandwidth" (section "Operation of linear transconductor"), with the gain gX from the differential input to X in place of sqrt(k3/k5).

k1 and Vth1 are fitted at each corner to the drain current of M1 in the operating point of the cell at zero input. The square law is laid through the currents I1 at both ends of the VC range:

    sqrt(k1) = (sqrt(I1 at VC top) - sqrt(I1 at VC bottom)) / (VC top - VC bottom)
    Vth1 = VC bottom - sqrt(I1 at VC bottom / k1)

The currents are kept in the column `id1_ua`, so the fit can be worked again from two numbers of the committed file. The command stops when the law misses the current at one of the three points between by more than 1 % (0.49 % at most on the present range, at tt_27 and VC = 1.5 V, test `predict_fit_miss_limit`), because a range placed 0.3 V lower bends M1's current by 4.7 % and reads Gm 8 % high (row G2 of `doc/design_review.rst`). It also stops when the law puts Vth1 outside 0 to the bottom of the VC range, as nearly equal currents or leakage would. The device tables are not used here. They are swept on two 4 um fingers at Vds = 1.65 V, while M1 has two 1 um fingers and runs at a Vds of about 3.2 V, and its gm differs from the tables' by an amount that changes with temperature (see "The trend of the table fit" below).

gX comes from the half circuit. The current of M3 into X flows through the diode M5, whose source S1 is held by M6 and the tail M9, with D and the common source of the input pair still for a differential input:

    G  = gm6 + gmb6 + gds6 + gds9
    ZX = (1 + (gm5 + gds5 + gmb5) / G) / (gm5 + gds5)
    gX = (gm3 / 2) ZX / (1 + gds3 ZX)

With no output conductance, and equal gm and body effect in M5 and M6, ZX = 2 / gm5 and gX is gm3/gm5, the sqrt(k3/k5) of the paper, which is kept in the column `k35_root`. At the operating point gm6 exceeds gm5 by about 1 % (185.3 against 183.3 uS at tt_27 and VC = 1.2 V, in the operating points of predict at commit a667f92), which the formula keeps. The conductances of M3, M5, M6 and M9 lower gX by 3 % to 5 % below gm3/gm5: at tt_27 and VC = 1.2 V it reads 0.65572 against 0.68375, and an AC run of the schematic at 1 MHz reads 0.65575 at X and at Y (test `predict_x_gain_simulated`). The command stops when gX falls outside 0.8 to 1.02 times gm3/gm5, or when M3, M5 or M6 has no gm, which only a cell that is off can give.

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

`design/transconductor.predicted.csv` begins with a line that names `umami-gm predict` as its generator, and its header names the corners, the cell, M1, how k1 and Vth1 were fitted, the bench conditions, the extracted netlist and the wiring. It holds one row per corner and point. Rows with `sweep` = `vc` are the five points of the tune bench (`point` 1 to 5). Rows with `sweep` = `bias` are the bias sweep at mid VC (`point` 1 to 3 at 0.5, 1 and 2 times the bias), which the behavioural model fits.

| Column | Unit | Meaning |
|---|---|---|
| `ibias_ua`, `vc_v` | uA, V | bias current into V0 and the control voltage |
| `v0_v` | V | voltage at V0 |
| `id1_ua` | uA | drain current of M1 at zero input |
| `k1_ua_per_v2`, `vth1_v` | uA/V2, V | square law of M1 at the corner, through `id1_ua` at both ends of the VC range |
| `k35_root` | | gm3/gm5 |
| `x_gain` | | gain gX from the differential input to X |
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

The tables below come from `make prediction-study` on the sources of commit a667f92 (the finished cell with its rings and shield, and the committed prediction of that commit).

| Corner | Gm error, schematic (%) | Gm error, extracted (%) | Bandwidth error, schematic (%) | Bandwidth error, extracted (%) | Eq. 5 pole error, extracted (%) |
|---|---|---|---|---|---|
| tt_27 | -1.8 | -1.8 | +3.2 | +2.4 | +99.2 |
| tt_m40 | -1.5 | -1.5 | +3.3 | +2.5 | +100.0 |
| tt_125 | -1.7 | -1.8 | +2.9 | +2.1 | +97.3 |
| ss_m40 | -1.6 | -1.6 | +3.4 | +2.4 | +99.3 |
| ss_125 | -1.8 | -1.8 | +2.9 | +1.9 | +96.5 |
| ff_m40 | -1.4 | -1.5 | +3.1 | +2.5 | +100.4 |
| ff_125 | -1.6 | -1.7 | +2.7 | +2.1 | +97.7 |

Every corner meets 20 % on both rows, and Gm lies within 1.9 % of the tune bench at every point. The `signoff run` of the clean-clone CI run of commit 60447f6 measured gm_prediction from 1.45 % to 1.84 % (worst at ss_125) and bw_prediction from 1.93 % to 2.47 % (worst at tt_m40), the same figures as the study. The stretch row gm_prediction_close and its goal in `signoff/transconductor.toml` hold the error to 5 %. What is left of the Gm error comes from M1's square law over the range. The law through the two ends misses M1's current in the middle by up to 0.5 % and its slope by more, so it reads Gm up to 1.8 % low in the middle of the range and up to 1.5 % high at its top, where the mobility of M1 falls with its overdrive. X also follows VC a little less than one for one (X sits 9 to 12 mV above VC at the bottom of the range and 4 to 6 mV above it at the top, from `v(x)` of the operating points of predict at commit a667f92), so a law fitted against VC reads gm1 slightly low. The bandwidth is predicted 3 % high on the schematic and within -1.4 % to +2.5 % after extraction. In the matched placement every one-finger half of M1, M2 and M5 to M8 ends its chain on both sides, and such a strip is drawn about 0.34 um times W against 0.19 um times W in the model, so the prediction takes the drawn junction areas (section Drawn junction areas). With the schematic's areas, the study of commit f8443ba read the bandwidth 2 % to 6 % high after extraction. The bare pole of eq. 5 reads 12 % to 23 % above the schematic's bandwidth and 96 % to 100 % above the extracted one, because it leaves out the overlap of M3, the Miller part of Cgd1, the output pole and the wiring.

The single-row layout before the matched placement (commit 1760686) read a bandwidth error of -3.4 % to -6.3 % after extraction, with 12.6 fF of wiring on X.

### The trend of the table fit

Up to commit 72932c9 k1 and Vth1 came from the square-law fit of the device tables at L = 2 um, Vsb = 0 and an overdrive window of 0.5 V to 1.4 V, with gm3/gm5 in place of gX. After extraction that prediction read -3.9 % at the cold corners and +9.3 % at the hot ones. The table below gives gm_prediction of the `signoff run` in the clean-clone CI run of commit 72932c9, the same rows with only the fit of M1 changed (`gm_us` times `k35_root` over `x_gain` of the committed prediction of commit a667f92, against the study above), and the study of commit a667f92. The figures are the largest error over the five VC points, without sign.

| Corner | Table fit, gm3/gm5 (%) | Fit through M1's current, gm3/gm5 (%) | Fit through M1's current, gX (%) |
|---|---|---|---|
| tt_27 | 7.19 | 4.70 | 1.84 |
| tt_m40 | 3.54 | 4.30 | 1.53 |
| tt_125 | 9.17 | 4.54 | 1.77 |
| ss_m40 | 3.87 | 4.87 | 1.62 |
| ss_125 | 9.14 | 4.69 | 1.84 |
| ff_m40 | 3.89 | 4.25 | 1.45 |
| ff_125 | 9.29 | 4.34 | 1.68 |

The trend comes from the finger of M1. `make m1-finger` runs `benches/m1_finger.spice`, which compares gm per um of width of the tables' device (two 4 um fingers at Vds = 1.65 V) with M1's (two 1 um fingers, L = 2 um) at the tables' Vds and at 3.2 V, at tt:

| Temperature (C) | Vgs (V) | 1 um over 4 um fingers, Vds 1.65 V | M1 at 3.2 V over 1.65 V |
|---|---|---|---|
| -40 | 1.2 | 1.079 | 1.020 |
| -40 | 1.5 | 1.023 | 1.014 |
| -40 | 1.8 | 0.981 | 1.015 |
| 27 | 1.2 | 1.009 | 1.018 |
| 27 | 1.5 | 0.975 | 1.014 |
| 27 | 1.8 | 0.952 | 1.017 |
| 125 | 1.2 | 0.969 | 1.016 |
| 125 | 1.5 | 0.953 | 1.015 |
| 125 | 1.8 | 0.942 | 1.022 |

The narrow finger gains gm on the wide one at low Vgs and cold and loses it at high Vgs and hot, by -6 % to +8 %, so a fit of the 4 um table reads M1's Gm low at the bottom of the range at -40 C and high at its top at 125 C. That is the trend. M1's own Vds adds a uniform 1.4 % to 2.2 %. A fit through M1's drain current in the cell takes both, and leaves an error of +1.7 % to +4.9 % that no longer follows the temperature. What remains of that is the gain to X, which falls short of gm3/gm5 by 3 % to 5 % through the output conductances of M3, M5, M6 and M9 (section Gm). With gX in its place the error is that of M1's square law over the range.

The sizer still takes M1 from the 4 um tables, and `doc/sizing.md` gives what the finger costs its estimate of the tuning ratio.

### Per corner

#### tt_27

| VC (V) | Gm schematic (uS) | Gm extracted (uS) | Gm predicted (uS) | Gm error (%) | Bandwidth schematic (MHz) | Predicted without wiring (MHz) | Error (%) | Bandwidth extracted (MHz) | Predicted (MHz) | Error (%) | Eq. 5 pole (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.200 | 85.43 | 85.46 | 84.34 | -1.3 | 401.3 | 405.7 | +1.1 | 224.8 | 226.1 | +0.5 | 438.2 |
| 1.350 | 106.87 | 106.93 | 104.96 | -1.8 | 400.9 | 411.1 | +2.5 | 225.8 | 229.6 | +1.7 | 445.6 |
| 1.500 | 127.08 | 127.14 | 125.27 | -1.5 | 402.7 | 415.1 | +3.1 | 227.5 | 232.3 | +2.1 | 451.4 |
| 1.650 | 145.85 | 145.92 | 145.43 | -0.3 | 405.4 | 418.3 | +3.2 | 229.3 | 234.7 | +2.3 | 456.4 |
| 1.800 | 162.97 | 163.04 | 165.45 | +1.5 | 408.3 | 421.1 | +3.1 | 231.2 | 236.7 | +2.4 | 460.7 |

#### tt_m40

| VC (V) | Gm schematic (uS) | Gm extracted (uS) | Gm predicted (uS) | Gm error (%) | Bandwidth schematic (MHz) | Predicted without wiring (MHz) | Error (%) | Bandwidth extracted (MHz) | Predicted (MHz) | Error (%) | Eq. 5 pole (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.200 | 110.38 | 110.42 | 110.17 | -0.2 | 436.0 | 443.1 | +1.6 | 247.9 | 249.8 | +0.8 | 485.6 |
| 1.350 | 142.67 | 142.73 | 140.71 | -1.4 | 436.7 | 449.1 | +2.8 | 249.6 | 253.9 | +1.7 | 494.4 |
| 1.500 | 173.53 | 173.59 | 170.93 | -1.5 | 439.3 | 453.6 | +3.3 | 251.7 | 257.2 | +2.2 | 501.2 |
| 1.650 | 202.26 | 202.33 | 200.98 | -0.7 | 442.6 | 457.4 | +3.3 | 253.9 | 259.9 | +2.4 | 507.1 |
| 1.800 | 228.31 | 228.36 | 230.85 | +1.1 | 446.1 | 460.5 | +3.2 | 256.0 | 262.4 | +2.5 | 512.2 |

#### tt_125

| VC (V) | Gm schematic (uS) | Gm extracted (uS) | Gm predicted (uS) | Gm error (%) | Bandwidth schematic (MHz) | Predicted without wiring (MHz) | Error (%) | Bandwidth extracted (MHz) | Predicted (MHz) | Error (%) | Eq. 5 pole (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.200 | 63.60 | 63.61 | 62.62 | -1.6 | 345.4 | 346.0 | +0.2 | 190.5 | 190.3 | -0.1 | 366.1 |
| 1.350 | 76.95 | 76.99 | 75.62 | -1.8 | 344.2 | 351.0 | +2.0 | 190.9 | 193.3 | +1.2 | 372.6 |
| 1.500 | 89.45 | 89.49 | 88.31 | -1.3 | 345.5 | 354.6 | +2.7 | 192.2 | 195.6 | +1.8 | 377.6 |
| 1.650 | 101.10 | 101.15 | 100.85 | -0.3 | 347.5 | 357.5 | +2.9 | 193.6 | 197.6 | +2.0 | 381.6 |
| 1.800 | 111.83 | 111.87 | 113.24 | +1.2 | 350.0 | 359.8 | +2.8 | 195.1 | 199.2 | +2.1 | 385.1 |

#### ss_m40

| VC (V) | Gm schematic (uS) | Gm extracted (uS) | Gm predicted (uS) | Gm error (%) | Bandwidth schematic (MHz) | Predicted without wiring (MHz) | Error (%) | Bandwidth extracted (MHz) | Predicted (MHz) | Error (%) | Eq. 5 pole (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.200 | 94.55 | 94.56 | 94.67 | +0.1 | 429.6 | 432.8 | +0.7 | 242.0 | 241.8 | -0.1 | 468.5 |
| 1.350 | 125.04 | 125.08 | 123.40 | -1.3 | 428.7 | 439.8 | +2.6 | 242.9 | 246.4 | +1.4 | 478.3 |
| 1.500 | 154.11 | 154.17 | 151.68 | -1.6 | 430.7 | 444.6 | +3.2 | 244.8 | 249.7 | +2.0 | 485.4 |
| 1.650 | 181.15 | 181.21 | 179.78 | -0.8 | 433.5 | 448.5 | +3.4 | 246.9 | 252.5 | +2.2 | 491.3 |
| 1.800 | 205.59 | 205.65 | 207.73 | +1.0 | 436.7 | 451.7 | +3.4 | 249.0 | 254.9 | +2.4 | 496.4 |

#### ss_125

| VC (V) | Gm schematic (uS) | Gm extracted (uS) | Gm predicted (uS) | Gm error (%) | Bandwidth schematic (MHz) | Predicted without wiring (MHz) | Error (%) | Bandwidth extracted (MHz) | Predicted (MHz) | Error (%) | Eq. 5 pole (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.200 | 56.05 | 56.05 | 55.19 | -1.5 | 341.3 | 337.0 | -1.2 | 186.6 | 184.0 | -1.4 | 352.5 |
| 1.350 | 68.88 | 68.91 | 67.64 | -1.8 | 338.0 | 343.0 | +1.5 | 186.1 | 187.4 | +0.7 | 360.1 |
| 1.500 | 80.71 | 80.75 | 79.63 | -1.4 | 338.6 | 346.9 | +2.5 | 187.1 | 189.8 | +1.5 | 365.3 |
| 1.650 | 91.69 | 91.73 | 91.44 | -0.3 | 340.2 | 349.9 | +2.8 | 188.4 | 191.8 | +1.8 | 369.5 |
| 1.800 | 101.75 | 101.80 | 103.13 | +1.3 | 342.4 | 352.3 | +2.9 | 189.8 | 193.4 | +1.9 | 372.9 |

#### ff_m40

| VC (V) | Gm schematic (uS) | Gm extracted (uS) | Gm predicted (uS) | Gm error (%) | Bandwidth schematic (MHz) | Predicted without wiring (MHz) | Error (%) | Bandwidth extracted (MHz) | Predicted (MHz) | Error (%) | Eq. 5 pole (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.200 | 128.28 | 128.33 | 127.72 | -0.5 | 443.5 | 452.7 | +2.1 | 254.5 | 257.8 | +1.3 | 502.3 |
| 1.350 | 162.57 | 162.64 | 160.29 | -1.4 | 445.3 | 458.1 | +2.9 | 256.5 | 261.6 | +2.0 | 510.3 |
| 1.500 | 195.37 | 195.44 | 192.60 | -1.5 | 448.4 | 462.3 | +3.1 | 258.8 | 264.8 | +2.3 | 516.9 |
| 1.650 | 225.98 | 226.04 | 224.73 | -0.6 | 451.9 | 465.9 | +3.1 | 261.1 | 267.5 | +2.5 | 522.7 |
| 1.800 | 253.85 | 253.89 | 256.66 | +1.1 | 455.6 | 468.9 | +2.9 | 263.4 | 269.9 | +2.5 | 527.8 |

#### ff_125

| VC (V) | Gm schematic (uS) | Gm extracted (uS) | Gm predicted (uS) | Gm error (%) | Bandwidth schematic (MHz) | Predicted without wiring (MHz) | Error (%) | Bandwidth extracted (MHz) | Predicted (MHz) | Error (%) | Eq. 5 pole (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.200 | 72.03 | 72.06 | 70.98 | -1.5 | 350.8 | 354.4 | +1.0 | 195.2 | 196.5 | +0.7 | 379.1 |
| 1.350 | 86.09 | 86.14 | 84.69 | -1.7 | 351.0 | 358.8 | +2.2 | 196.2 | 199.3 | +1.6 | 385.1 |
| 1.500 | 99.37 | 99.42 | 98.18 | -1.3 | 352.9 | 362.1 | +2.6 | 197.7 | 201.6 | +1.9 | 389.8 |
| 1.650 | 111.82 | 111.87 | 111.51 | -0.3 | 355.3 | 364.9 | +2.7 | 199.3 | 203.5 | +2.1 | 393.8 |
| 1.800 | 123.31 | 123.36 | 124.67 | +1.1 | 358.0 | 367.1 | +2.5 | 200.9 | 205.1 | +2.1 | 397.2 |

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
| `predict_gm_hand`, `predict_committed_gm` | Gm of literal values by hand, and Gm of every committed row from its own k1, Vth1 and gX, with gX under gm3/gm5 by less than 10 % |
| `predict_chord_hand`, `predict_committed_chord` | k1 and Vth1 through 20.005 uA at 1.2 V and 77.198 uA at 1.8 V worked by hand, and k1 and Vth1 of every row against the two stored currents of its corner |
| `predict_chord_refusals` | equal, falling, zero and negative currents and a falling VC are refused |
| `predict_x_gain_hand`, `predict_x_gain_simulated` | gX of literal conductances by hand, gm3/gm5 with no output conductance, lower with each conductance; the committed gX at tt_27 and VC = 1.2 V within 0.2 % of an AC run of the schematic, which gm3/gm5 misses by more than 2 % |
| `predict_ngspice_error_fails`, `predict_ngspice_said_error` | an output the model lacks leaves its figure missing, and a command that ngspice skips with an Error fails the run, with nothing written |
| `predict_weights_simulated` | the weights of X, S1 and the outputs against ngspice with 10 fF added, with the schematic's own capacitances |
| `predict_run_two_corners` | a fresh run at tt_27 and ff_125 on `tests/cases/extracted_devices.spice` agrees with the committed rows in the columns that neither wiring nor drawn areas enter, runs one thread per corner, prints the wiring of every net and the drawn areas, writes the areas on every device line of its own cell and leaves the schematic's netlist as it was, and the bias sweep rises |
| `predict_refuses_kit`, `predict_refuses_missing_extraction`, `predict_install_needs_every_corner`, `predict_conditions_refused`, `predict_conditions_upper_case` | refused inputs, with nothing written, and `.PARAM` read in either case |
| `predict_reader_sweep`, `predict_reader_corner`, `predict_compare_tolerance`, `predict_compare_every_column` | the reader refuses an unknown sweep or corner; compare passes a change in the fifth digit and fails one of 2e-3 in any column |
| `predict_study_saved_runs` | the study's signed errors from saved runs of known figures |
| `post_largest_first_order`, `post_largest_second_order`, `post_last_point` | errors of 5 % and 10 % at two points in both orders read 10 %, the error is taken relative to the simulated figure, and the fifth point counts |
| `post_reads_own_corner`, `post_dead_cell` | each corner reads its own rows; a dead cell reads as a bad figure |
| `post_missing_corner`, `post_missing_point`, `post_garbled_prediction`, `post_missing_gm`, `post_missing_log`, `post_no_corner` | each stops the script with its reason |
| `jobs_limit_held`, `jobs_failed_run` | the runner keeps to its limit of runs at once and reports a failed ngspice run as failed |
