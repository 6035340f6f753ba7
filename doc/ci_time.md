# CI time

`.ci/run` writes the time of each of its parts to `build/ci_times.md`. The table below comes from a run on 25 December 2026 of a clean clone of commit 633b209, with an empty HOME, on all eight cores of the machine. The run ended green with 131 tests passed, both table comparisons passed, and `SIGNOFF OPEN transconductor (not signed off): 6 passed; open: spec; not applicable: lef, rebuilt`.

| Part | Seconds |
|---|---|
| packages (apt tcllib, already installed) | 3 |
| tools | 0 |
| test (`make test`, 131 tests) | 249 |
| tables (`make compare-tables`: tables, fit and both comparisons) | 46 |
| netlists | 0 |
| layout | 1 |
| signoff (`signoff run` whole, with the fault on a patched copy) | 23 |
| whole run | 322 |

The limit is 60 minutes. The same run of commit 9dbe2cc, one test fewer, took 176 s for `make test` and 249 s in all. Run one topic at a time on the same commit (`tclsh tests/run.tcl TOPIC`), the four topics of the tables took 166 s of 216 s (compare 78 s, reader 36 s, tables 27 s, fit 25 s). They read stored tables many times, and each read takes the sha256 of tcllib over the whole table. On a machine without tcllib, `apt-get install` adds its own time (and that of `apt-get update` where the first try fails), which this run did not measure.

## Tables and fit

`make tables fit` was timed twice on each core count at commit 9dbe2cc, with `/usr/bin/time` on an otherwise idle machine.

| Cores | Runs at once | Seconds |
|---|---|---|
| 8 | 7 | 23.7, 23.4 |
| 2 (`taskset -c 0,1`) | 1 | 22.0, 21.6 |

The target is under 60 s on eight cores. More cores do not shorten the step, because the fourteen ngspice runs take 0.1 to 0.2 s each (the longest was 0.17 s in a run of `umami-gm tables` alone, which took 12.3 s). The rest is Tcl work done one table at a time: formatting the rows and the sha256 of tcllib, which has no compiled part on this machine and takes about 0.54 s for the 120 kB of one table. `umami-gm fit` alone took 13.5 s, mostly in reading and checking the fourteen tables.
