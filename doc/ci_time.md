# CI time

`.ci/run` writes the time of each of its parts to `build/ci_times.md`. The table below comes from a run on 25 December 2026 of a clean clone of commit 60447f6, with an empty HOME, pinned to two cores (`taskset -c 0,1`). The run ended green, `make test` passed 373 tests with four listed misses, the layout proof and the rule measures held, both table comparisons and the prediction comparison passed, and `SIGNOFF OPEN transconductor (not signed off): 7 passed; open: spec; not applicable: lef`, with the eight faults caught and only the interpolator's row open.

| Part | Seconds |
|---|---|
| packages (`make tools`, tcllib and tcllib-critcl already installed) | 0 |
| tools | 0 |
| test (`make test`, with the layout that the proof tests read) | 114 |
| tables (`make compare-tables`) | 4 |
| netlists | 0 |
| layout (built by `make test` already) | 0 |
| layout-proof (`make check-layout`) | 0 |
| rules (`make check-rules`) | 1 |
| size (`make size`) | 5 |
| prediction (`make compare-prediction`) | 6 |
| signoff (`signoff run` whole: the psrr row's 280 mismatch runs, the thd, supply and tune benches at seven corners, and the eight faults on patched copies, 164 s of them) | 503 |
| whole run | 633 |

The run of commit 4e841b8 on the same two cores took 977 s, with 178 s for `make test` and 766 s for `signoff run`.

The psrr row dominates: 40 samples at each of seven corners, about 2.7 s of CPU each. The limit is 60 minutes. The clean-clone run of commit f8443ba, before the rings, the shield and the new benches, took 162 s on the same two cores.

The run before it, of commit 03454e7 on the same two cores, had no tcllib-critcl and took 207 s, with 127 s for `make test` (220 tests) and 17 s for the tables. With tcllib-critcl, `sha256` runs in C (`make tools` prints `tools: sha256 in C: 1`), and the four table topics of `make test` (`tclsh tests/run.tcl compare reader tables fit`) took 13.2 s on two cores at commit 7deae81.

The run of commit 619375f on eight cores took 376 s, with `make test` at 252 s, while another job ran in other clones. The limit is 60 minutes. The sizer reads the fourteen stored tables (about 9 s, most of it the sha256 of tcllib) and solves the operating point of the cell 256 times from them (counted on the same commit). The size topic of `make test` runs the sizer in full twice. The earlier run of commit 633b209 took 249 s for `make test` (131 tests) and 322 s in all. Run one topic at a time on that commit (`tclsh tests/run.tcl TOPIC`), the four topics of the tables took 166 s of 216 s (compare 78 s, reader 36 s, tables 27 s, fit 25 s). They read stored tables many times, and each read takes the sha256 of tcllib over the whole table. On a machine without tcllib, `apt-get install` adds its own time (and that of `apt-get update` where the first try fails), which this run did not measure.

## Tables and fit

`make tables fit` was timed twice on each core count at commit 9dbe2cc, with `/usr/bin/time` on an otherwise idle machine.

| Cores | Runs at once | Seconds |
|---|---|---|
| 8 | 7 | 23.7, 23.4 |
| 2 (`taskset -c 0,1`) | 1 | 22.0, 21.6 |

The target is under 60 s on eight cores. More cores do not shorten the step, because the fourteen ngspice runs take 0.1 to 0.2 s each (the longest was 0.17 s in a run of `umami-gm tables` alone, which took 12.3 s). The rest is Tcl work done one table at a time: formatting the rows and the sha256 of tcllib, which had no compiled part on this machine at the time and took about 0.54 s for the 120 kB of one table. `umami-gm fit` alone took 13.5 s, mostly in reading and checking the fourteen tables.
