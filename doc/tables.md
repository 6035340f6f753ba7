# Device tables and the square-law fit

The sizer of umami-gm works from tables of the two 3.3 V devices of the kit, sg13_hv_nmos and sg13_hv_pmos, at every corner of the specification. `umami-gm tables` makes them with ngspice, and `umami-gm fit` turns them into the square-law parameters k' and Vth. Later commands read both through one reader, which refuses a damaged table with its file, line and reason.

## Running the commands

From the root of the project:

    make tables fit

`make tables` runs `umami-gm tables`, which writes `build/tables/DEVICE_CORNER.csv` for both devices at each corner of `signoff/transconductor.limits.toml`. `make fit` runs `umami-gm fit`, which reads those fourteen tables and writes `build/tables/squarelaw.csv`. Both need `PDK_ROOT` and `PDK=ihp-sg13g2` in the environment (the Makefile sets them). Each finished ngspice run prints one line with a count, such as `tables: 7/14 sg13_hv_pmos_ss_125 finished (0.2 s)`, and the fit prints one line per table.

| Command | Does |
|---|---|
| `umami-gm tables ?--jobs N? ?--out FOLDER? ?CORNER ...?` | runs ngspice for each device at the corners named (all of them by default), N at a time (the number of cores less one by default) |
| `umami-gm fit ?--tables FOLDER? ?--out FILE?` | fits every table of FOLDER and writes FILE (`FOLDER/squarelaw.csv` by default) |
| `umami-gm ratio ?--tables FOLDER? DEVICE CORNER L VSB VGS_FROM VGS_TO` | prints gm at VGS_TO over gm at VGS_FROM, read from the gm columns |
| `umami-gm check TABLE ...` | reads each table through the reader and prints its rows, or the first fault |
| `umami-gm compare STORED NEW` | compares two tables, or the device tables of two folders, within the tolerances below |
| `umami-gm help` | prints the commands |

Every command checks its inputs before it writes anything. A refused input prints `umami-gm: FILE:LINE: REASON` (or the environment variable or command-line word at fault) and exits with status 1. An error inside the tool itself prints `umami-gm: internal error` with its trace and exits with status 2. An output is written to a temporary file in its own folder and renamed over the old one at the end, so a failed or interrupted run leaves the old file in place. `umami-gm tables` builds every table in memory first and writes none when any run fails. Its run folders keep each deck and its ngspice log for you to read.

## How the tables are made

Each device and corner is one ngspice process in a folder of its own (`build/tables/run/DEVICE_CORNER/`), with a copy of the kit's `.spiceinit`, `set num_threads=1`, and `cornerMOShv.lib` loaded at the section of its corner (`mos_tt`, `mos_ss` or `mos_ff`) at the temperature of the corner. The deck holds five instances of the device, one per length, on common gate, drain, source and bulk nodes, and one DC sweep nests Vgs inside Vsb. The lengths are the least length of the kit's device generator (0.45 um for sg13_hv_nmos, 0.4 um for sg13_hv_pmos), 0.6, 1, 2 and 4 um. Vgs runs from 0 to 3.3 V in 50 mV steps, Vsb takes 0, 0.4, 0.8 and 1.2 V, and Vds is half the supply of the corner (1.65 V). The PMOS deck is the NMOS deck with every voltage negated, so its table holds magnitudes of Vgs, Vsb, Vth and current.

Every instance has two fingers of 4 um (w = 8u, ng = 2), as M5 to M8 are drawn, and the table divides current and capacitance by the drawn width of 8 um.

## Columns

| Column | Unit | From the PSP operating point |
|---|---|---|
| `l_um` | um | drawn length |
| `vsb_v` | V | source-to-bulk voltage |
| `vgs_v` | V | gate-to-source voltage |
| `id_per_um` | A/um | `ids` / W, positive for both devices |
| `gm_id` | 1/V | `gm` / `ids` |
| `gds_id` | 1/V | `gds` / `ids` |
| `vth_v` | V | `vth` |
| `cgs_per_um` | F/um | (`cgs` + `cgsol`) / W, intrinsic plus overlap |
| `cgd_per_um` | F/um | (`cgd` + `cgdol`) / W, intrinsic plus overlap |
| `csb_per_um` | F/um | (`cjs` + `cbs`) / W, junction plus intrinsic |
| `cdb_per_um` | F/um | (`cjd` + `cbd`) / W, junction plus intrinsic |

Rows are ordered by length, then Vsb, then Vgs, and every value carries 5 significant digits. The output names were found with `show` on one device of the kit (ngspice 45).

The header of a table is a list of `# key: value` lines under a first comment line that names the command that generated it.

| Key | Holds |
|---|---|
| `table` | `device` (or `squarelaw` for the fit) |
| `device`, `corner`, `process`, `temperature_c` | the device and the corner of the specification |
| `vds_v`, `finger_width_um`, `fingers` | the bias and geometry of the sweep |
| `kit` | the kit of the specification |
| `kit_corner_lib_sha256`, `kit_model_sha256`, `kit_parameters_sha256` | sha256 of the kit's `cornerMOShv.lib`, `sg13g2_moshv_mod.lib` and `sg13g2_moshv_parm.lib` |
| `ngspice` | the version that `ngspice -v` prints |
| `command` | the command line that made the table |
| `data_sha256` | sha256 of the column line and every data row, each ended by a newline |

## The reader

`umami::table::read` in `lib/umami/table.tcl` is the one reader of every command. It refuses a table, with the file, line and reason, for any of these faults:

- a header line that is not `# key: value`, a key given twice, an unknown key or a missing key
- an unknown device, or a corner that the specification does not name
- a numeric header value that is not a number
- a column line other than the one of its kind
- a row with the wrong number of values
- a value that is not a plain, finite decimal number (such as `nan`)
- a Vgs that does not rise within one length and Vsb
- a negative current
- a data checksum that does not match the rows

`make test` holds one case for each refusal in `tests/reader.test`. Each case starts from a copy of a stored table, makes one edit, and writes a fresh checksum (except the checksum case), so that the refusal under test is the one that fires. The clean table passes the same path in the same case.

## The square-law fit

For each device, corner, length and Vsb, the fit finds k' and Vth of

    Id = (k'/2) (W/L) (Vgs - Vth)^2

from a least-squares line of sqrt(Id/W) against Vgs, with W and L in um. It fits two windows of overdrive, and the window follows the fit's own Vth until the points in it no longer change.

| Window | Overdrive | Used for |
|---|---|---|
| pairs and mirrors | 0.1 to 0.5 V | M3 to M12 |
| ends of the VC range | 0.5 to 1.4 V | M1 and M2 |

`squarelaw.csv` holds one row per device, corner, length, Vsb and window with `kprime_a_per_v2`, `vth_v`, `fit_error` (the largest relative error of the fitted current over the points of the window) and `points`.

A ratio of gm, such as the tuning ratio, must be read from the gm columns, never from the fit. `umami-gm ratio` does this, with a straight line between the two nearest rows where a gate voltage falls between them. Given the same two voltages in the other order, it prints the inverse.

## Stored tables and the comparison

The tables that the sizer reads are stored in `tests/cases/tables/` and `tests/cases/squarelaw.csv`. `make store-tables` copies the rebuilt ones over them, and CI never runs it. CI rebuilds both from source with `make tables fit` and runs `make compare-tables`, which runs `umami-gm compare` on the folder of device tables and on the fit.

ngspice can differ in the last digits between machines, so the comparison is not exact. Two values match when they differ by no more than 1e-3 of the larger, or by no more than the floor of their column, whichever is larger. The fit error is held to 1e-3 absolute, because one flipped digit of a small error moves it by nearly 1 % relative. Device and corner names and the point count of a fit must match exactly.

| Column | Floor |
|---|---|
| `l_um`, `vsb_v`, `vgs_v`, `vov_min_v`, `vov_max_v` | 1e-9 |
| `id_per_um` | 1e-15 A/um |
| `gm_id`, `gds_id` | 1e-6 1/V |
| `vth_v` | 1e-6 V |
| `cgs_per_um`, `cgd_per_um`, `csb_per_um`, `cdb_per_um` | 1e-21 F/um |
| `kprime_a_per_v2` | 1e-9 A/V2 |

Any other difference fails: a missing or extra table, row or column, or a header key other than `command`, `ngspice` and `data_sha256`. The data checksum is left out because the reader checks each file against its own rows, and a checksum held equal would fail every value that moved inside the tolerance.

## Fits of M1 and of the input pair

The table below gives the fit of M1's geometry (sg13_hv_nmos, L = 2 um, Vsb = 0, window 0.5 to 1.4 V) and of the input pair's (sg13_hv_pmos, L = 1 um, window 0.1 to 0.5 V) at each corner. The pair's rows are taken at Vsb = 0.4 V, the table point nearest to its own, because its source sits a few tenths of a volt under VDD. The figures come from `make tables-study` on the stored tables, which `make store-tables` wrote at commit f3f1289 and which the comparison in CI holds.

| Corner | M1 k' (uA/V2) | M1 Vth (V) | M1 fit error (%) | M3 k' (uA/V2) | M3 Vth (V) | M3 fit error (%) |
|---|---|---|---|---|---|---|
| tt_27 | 110.4 | 0.628 | 0.47 | 25.4 | 0.781 | 8.71 |
| tt_m40 | 158.5 | 0.713 | 0.43 | 34.8 | 0.858 | 4.15 |
| tt_125 | 69.1 | 0.509 | 0.41 | 17.2 | 0.653 | 7.91 |
| ss_m40 | 146.4 | 0.751 | 0.54 | 32.9 | 0.915 | 4.68 |
| ss_125 | 64.6 | 0.547 | 0.39 | 16.2 | 0.706 | 8.34 |
| ff_m40 | 172.2 | 0.672 | 0.77 | 36.8 | 0.801 | 3.66 |
| ff_125 | 74.4 | 0.470 | 0.32 | 16.9 | 0.588 | 13.70 |

The square law holds M1 within 0.8 % over its window at every corner. The pair's window reaches down to 0.1 V of overdrive, where the device leaves strong inversion, so its fit error is 4 to 14 %.

## Tuning ratio of M1

The next table gives gm of M1 at VC = 1.9 V over gm at 1.3 V in three ways: from the gm columns (`umami-gm ratio ... sg13_hv_nmos CORNER 2 0 1.3 1.9`), from the fit as (1.9 - Vth) / (1.3 - Vth), and the tune bench's gm_ratio of the whole hand-sized cell on the schematic with VC from 1.3 V to 1.9 V (`signoff sim signoff/transconductor.toml tune --schematic --corner C` of 24 December 2026, before the sizer placed the range at 1.2 V to 1.8 V). The first two columns come from the same run of `make tables-study`.

| Corner | From the gm columns | From the fit | Tune bench, cell |
|---|---|---|---|
| tt_27 | 1.851 | 1.893 | 1.744 |
| tt_m40 | 2.050 | 2.022 | 1.855 |
| tt_125 | 1.687 | 1.758 | 1.642 |
| ss_m40 | 2.137 | 2.093 | 1.925 |
| ss_125 | 1.726 | 1.796 | 1.684 |
| ff_m40 | 1.973 | 1.956 | 1.794 |
| ff_125 | 1.652 | 1.723 | 1.607 |

With these windows, the fit overstates the ratio by 0.07 at 125 C and by 0.04 at 27 C, and understates it by 0.02 to 0.04 at -40 C, so the fit's ratio can be wrong in either direction. The bare device at Vds = 1.65 V reads 0.04 to 0.21 above the cell, because in the cell X sits at VC + Vgs5 - Vgs6 rather than at VC and M1 runs at its own Vds under the load. The sizer therefore computes the ratio for the cell from the gm columns, never for a bare device.
