# CI time

Times of each part of `.ci/run`, as the script writes them to `build/ci_times.md`. They come from a run on 24 December 2026 of a clean clone of commit ceb8365, with an empty HOME and pinned to two cores (`taskset -c 0,1`). The run ended green with `SIGNOFF OPEN transconductor (not signed off): 6 passed; open: spec; not applicable: lef, rebuilt`.

| Part | Seconds |
|---|---|
| packages (apt tcllib, already installed) | 1 |
| tools | 0 |
| test (`make test`, 26 tests) | 5 |
| netlists | 0 |
| layout | 1 |
| signoff (`signoff run` whole, with the fault on a patched copy) | 15 |
| whole run | 22 |

The limit is 60 minutes. A machine without tcllib adds the time of `apt-get install` (and of `apt-get update` where the first try fails), which this run did not measure.
