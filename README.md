# umami-gm

umami-gm sizes square-law transconductor cells on the IHP SG13G2 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos). Its first cell is the constant-bandwidth transconductor of Klumperink, van der Zwan and Seevinck ("CMOS variable transconductance circuit with constant bandwidth"), drawn in xschem, laid out in Magic and judged by `signoff`. The sizes in the schematic are written by `umami-gm size` from the stored device tables, and sign-off fails when they differ from the sizer's. `umami-gm predict` predicts Gm and the bandwidth of the sized cell with the wiring of its layout, and sign-off holds both to the tune bench at every corner. `doc/transconductor.md` describes the cell and how to run its benches, `doc/tables.md` describes the device tables and the square-law fit, `doc/sizing.md` describes the sizer, `doc/prediction.md` the prediction, and `doc/layout.md` the layout.

## Set-up

On a fresh machine, run these two commands from the root of the project:

    make
    make test

`make` installs the Debian packages that the tool needs when they are missing (`make tools`), writes every netlist and the layout from source and runs `signoff run signoff/transconductor.toml`. `make test` does the same installation, then runs the tests of the benches and scripts of the project and ends with a line `N passed, N failed`. The installation needs `apt-get` with the rights to install, and a package that cannot be installed stops the command with its name.

## Tools

| Tool | Used for | Where to get it |
|---|---|---|
| `signoff` | sign-off of the project: DRC, LVS, extraction and the benches of the specification at every corner | comes installed on the project machines, on the PATH as `signoff`. It is not part of this repository and is not distributed with it |
| xschem | schematic, symbol and bench netlists, and the batch writer through which the sizer sets the sizes and conditions | https://xschem.sourceforge.io |
| Magic 8.3 | layout, with the device generators of the PDK | http://opencircuitdesign.com/magic (Debian package `magic`) |
| Netgen | LVS, called by `signoff` | http://opencircuitdesign.com/netgen (Debian package `netgen-lvs`) |
| ngspice 45 | benches and tests | https://ngspice.sourceforge.io (Debian package `ngspice`) |
| KLayout with its Python module | the thick-oxide marker, the layout proof, the layout picture, and DRC called by `signoff` | https://www.klayout.de (Python module `klayout` on PyPI). The Makefile and the tests run the Python in `$PYTHON_EXE` when it is set, else `python3` |
| tclsh with tcllib | `umami-gm`, tests and scripts (tcllib's `csv`, `sha256` and `cmdline`) | Debian packages `tcl`, `tcllib` and `tcllib-critcl`, the last two installed by `make tools` when missing. tcllib-critcl gives `sha256` its compiled part, without which the table topics of `make test` run several times slower |
| gnuplot | the histograms of `make mc` | Debian package `gnuplot-nox`, installed by `make mc` through `make tools` when missing; CI does not need it |
| IHP SG13G2 PDK | devices, models, DRC and LVS decks | https://github.com/IHP-GmbH/IHP-Open-PDK, installed as `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` defaults to `/opt/pdk`) with its ngspice models compiled to OSDI |

`signoff` is a tool that the project needs and does not contain. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`, which holds every row, bench, fault and view that is not built or not met yet, each with its reason.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | cell schematic and symbol, the bench harness (`harness.sch`, `harness.sym`), the benches (tune, op, supply, psrr, thd), `xschemrc` |
| `layout/` | Magic layout script with its matched groups, drawing helpers and router (plain Tcl), and the KLayout scripts that draw the one thick-oxide marker and the layout picture |
| `rules/` | `layout_proof.py`, the proof of the layout from the GDS (centroids, dummies, mirrored rows, pins, the p+ and n+ rings and the shielded VC line), and `latchup.py` and `wide_metal.py`, the project's own measures of LU.b and the wide-line spacing |
| `benches/` | the post scripts of the tune and thd benches, and scripts that run benches and studies outside `signoff` |
| `bin/` | the `umami-gm` command |
| `lib/umami/` | Tcl packages of the tool, one file per step (`tables.tcl`, `fit.tcl`, the reader `table.tcl`, `compare.tcl`, `size.tcl` with `cell.tcl` and `design.tcl`, the schematic writer `schematic.tcl`, `predict.tcl`, and the ngspice runner `jobs.tcl`) |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | test driver and one `.test` file per topic, `cases/` written for the tests (with the stored device tables and fit), `faults/` planted faults |
| `design/` | the targets of the sizer (`design/transconductor.tcl`), the sizes and sizing report that it writes, and the committed prediction |
| `doc/` | user guides, design review, CI times |

Later steps add these folders:

| Folder | Contents |
|---|---|
| `model/` | the behavioural model of the cell |
| `views/` | views for other tools, such as the LEF of the cell |
| `tests/fixtures/` | test inputs that come from elsewhere |

## Targets

| Target | Does |
|---|---|
| `make netlists` | writes `build/netlist/` (the cell as a subcircuit, the benches as top-level decks) |
| `make layout` | runs `layout/transconductor.tcl` in Magic, which writes `build/layout/transconductor.gds`, then `layout/thick_oxide.py` |
| `make check-layout` | runs `rules/layout_proof.py` on the GDS, which proves the matched placement, the pins, the closed p+ ring, the n+ ring and the VC shield (`doc/layout.md`) |
| `make check-rules` | runs `rules/latchup.py` and `rules/wide_metal.py` on the GDS, a second measure of LU.b and the wide-line spacing beside the kit's deck |
| `make layout-picture` | renders the GDS to `doc/transconductor_layout.png` with KLayout |
| `make size` | runs `umami-gm size design/transconductor.tcl`, which writes the sized schematic, the benches' conditions, the sizes and the report to `build/design/` |
| `make install-size` | runs `umami-gm size --install`, which also copies them over `xschem/` and `design/` (never run in CI) |
| `make extract` | runs `signoff extract signoff/transconductor.toml`, which writes the flat netlist of the layout with its wiring to `build/extracted/transconductor.spice` |
| `make predict` | runs `umami-gm predict`, which writes `build/design/transconductor.predicted.csv` from operating points of the cell and the extracted wiring |
| `make compare-prediction` | rebuilds the prediction and compares the committed `design/transconductor.predicted.csv` with it |
| `make install-prediction` | runs `umami-gm predict --install`, which also copies the prediction over `design/` (never run in CI) |
| `make m1-finger` | runs `benches/m1_finger.spice`, which compares gm of M1's 1 um fingers with the 4 um fingers of the device tables, as in `doc/prediction.md` |
| `make wiring-floor` | extracts the layout drawn up to the device straps and sums the capacitance of each pole net, as in `doc/layout.md` |
| `make mc` | runs the psrr bench over 500 fixed-seed mismatch samples at every corner after extraction and writes `build/monte_carlo/` (`doc/monte_carlo.md`); never run in CI |
| `make tools` | installs the Debian packages of `PACKAGES` (tcllib and tcllib-critcl, and gnuplot-nox for `make mc`) that `dpkg` does not list as installed, with `bin/install-packages`, and checks that tclsh loads tcllib's `csv`, `sha256` and `cmdline`. With every package present it installs nothing |
| `make prediction-study` | runs the tune bench on the schematic and after extraction at every corner and compares it with the committed prediction, as in `doc/prediction.md` |
| `make signoff` | runs `make size`, `make compare-prediction` and `signoff run signoff/transconductor.toml` |
| `make margins` | writes the operating-point margins at every corner to `build/margins/margins.md` (`tclsh benches/margins.tcl -out build/x tt_m40 tt_125` runs the corners you name into a folder of your choice) |
| `make tables` | runs `umami-gm tables`, which writes a table of each device at each corner to `build/tables/` |
| `make fit` | runs `umami-gm fit`, which writes the square-law fit of every table to `build/tables/squarelaw.csv` |
| `make compare-tables` | rebuilds the tables and the fit and compares them with the stored copies in `tests/cases/` |
| `make tables-study` | prints the fits of M1 and of the input pair and the tuning ratio of M1 at each corner, as in `doc/tables.md` |
| `make store-tables` | copies the rebuilt tables and fit over the stored copies (never run in CI) |
| `make test` | builds the netlists and the layout, then runs `tests/run.tcl` (`tclsh tests/run.tcl op tune` runs the topics `tests/op.test` and `tests/tune.test` alone) |
| `make clean` | removes `build/` |

A target whose recipe fails leaves no output behind (`.DELETE_ON_ERROR`), so that a later step never reads a stale file.

## The umami-gm command

`bin/umami-gm help` lists the commands. The present ones are `tables`, `fit`, `ratio`, `check` and `compare`, described in `doc/tables.md`, `size`, described in `doc/sizing.md`, and `predict`, described in `doc/prediction.md`. Each checks its inputs first and, on a bad input, prints the file, line and reason and exits with status 1 without writing anything. Outputs are written to a temporary file and renamed into place.

The stored tables in `tests/cases/` and the committed prediction are compared with the rebuilt ones within a relative 1e-3 per value, not byte for byte, because ngspice can differ in the last digits between machines. The data checksum in each header is left out of the comparison: the reader checks every file against its own rows, and a checksum held equal would fail on a value that moved within the tolerance.

CI runs `.ci/run`, which runs `make tools`, runs `make test`, rebuilds the tables and the fit and compares them with the stored copies (`make compare-tables`), builds the netlists and the layout, runs the layout proof (`make check-layout`) and the rule measures (`make check-rules`), runs the sizer into `build/design/` (`make size`), extracts the layout and compares the committed prediction with a fresh one (`make compare-prediction`), runs `signoff` whole and prints the pending list.
