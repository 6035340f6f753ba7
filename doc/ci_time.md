# CI time

`.ci/run` writes the time of each of its parts to `build/ci_times.md`. The table below comes from a run on 24 December 2026 of a clean clone of commit 22d3c44, with an empty HOME and pinned to two cores (`taskset -c 0,1`). The run ended green with 78 tests passed and `SIGNOFF OPEN transconductor (not signed off): 6 passed; open: spec; not applicable: lef, rebuilt`. Its `signoff run` is the one that `doc/transconductor.md` quotes.

| Part | Seconds |
|---|---|
| packages (apt tcllib, already installed) | 3 |
| tools | 0 |
| test (`make test`, 78 tests) | 44 |
| netlists | 0 |
| layout | 1 |
| signoff (`signoff run` whole, with the fault on a patched copy) | 38 |
| whole run | 86 |

The limit is 60 minutes. On a machine without tcllib, `apt-get install` adds its own time (and that of `apt-get update` where the first try fails), which this run did not measure.
