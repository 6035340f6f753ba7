# umami-gm

umami-gm sizes square-law transconductor cells on the IHP SG13G2 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos). Its first cell is the constant-bandwidth transconductor of Klumperink, van der Zwan and Seevinck ("CMOS variable transconductance circuit with constant bandwidth"), drawn in xschem, laid out in Magic and judged by `signoff`. The sizes in the schematic are hand sizes for now, and the sizing tool will rewrite them.

## Set-up

On a fresh machine, run these two commands from the project's root:

    make
    make test

`make` writes every netlist and the layout from source and runs `signoff run signoff/transconductor.toml`. `make test` runs the tests of the project's own benches and scripts and ends with a line `N passed, N failed`.

## What you need

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's benches at every corner |
| xschem | schematic, symbol and bench netlists |
| Magic | layout, with the kit's device generators |
| ngspice | benches and tests |
| KLayout (Python module) | the thick-oxide marker; DRC, called by `signoff` |
| Netgen | LVS, called by `signoff` |
| tclsh with tcllib | tests and scripts (Debian's `tcllib` package) |
| IHP SG13G2 kit | under `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` defaults to `/opt/pdk`) |

`signoff` is a tool that the project needs and does not contain. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`, which holds every row, bench, fault and view that is not built or not met yet, each with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | cell schematic and symbol, benches, `xschemrc` |
| `layout/` | Magic layout script with its drawing helpers and its router (plain Tcl, tested without Magic), and the KLayout script that draws the one thick-oxide marker |
| `benches/` | scripts that run benches outside `signoff` |
| `lib/umami/` | Tcl packages of the tool |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | test driver, `cases/` written for the tests, `faults/` planted faults |
| `doc/` | design notes, design review, CI times |

## Targets

| Target | Does |
|---|---|
| `make netlists` | writes `build/netlist/`: the cell as a subcircuit, the benches as top-level decks |
| `make layout` | runs `layout/transconductor.tcl` in Magic, which writes `build/layout/transconductor.gds`, then `layout/thick_oxide.py` |
| `make signoff` | runs `signoff run signoff/transconductor.toml` |
| `make margins` | writes the operating-point margins at every corner to `build/margins/margins.md` |
| `make test` | runs `tests/run.tcl` |
| `make clean` | removes `build/` |

The margins script also runs a few corners into a folder of your choice, for example `tclsh benches/margins.tcl -out build/x tt_m40 tt_125`. With no corner named it runs all seven corners of the specification into `build/margins`, and it stops with exit status 1 on a corner name that the specification does not hold.

CI runs `.ci/run`, which installs tcllib, runs `make test`, builds the netlists and the layout, runs `signoff` whole and prints the pending list.
