# Monte Carlo study of PSRR

The psrr row of the specification holds the PSRR of the extracted cell to at least 35 dB over 40 mismatch samples at every corner. PSRR here is the psrr bench's `psrr_db`, the least over three VC points of the differential Gm over the gain from the supply to the differential output current at 10 MHz. `make mc` runs the same bench over 500 fixed-seed mismatch samples at each of the seven corners and shows the spread behind that row. It is never run in CI, because it takes about half an hour on six cores.

## Running the study

Type:

```
make mc
```

The plots need gnuplot. `make mc` first runs `make tools` with Debian's `gnuplot-nox` added to its packages, which installs it when `dpkg` does not list it. It then writes the netlists and the extracted layout if they are stale and then runs `tclsh benches/monte_carlo.tcl`, which takes no arguments. The script looks for gnuplot and its PNG terminal before anything else and stops with `monte_carlo: gnuplot is missing; install Debian's gnuplot-nox (make mc installs it)` when gnuplot is not on the PATH. It fetches nothing at run time.

Each corner is one run of

```
signoff sim signoff/transconductor.toml psrr --corner CORNER --samples 500 --out build/monte_carlo/runs/CORNER
```

on the extracted netlist, never with `--schematic`. The corners run one after another, because signoff already spreads the samples of a run over every core that it is given, one ngspice thread each. To keep cores free for other work, start the study under `taskset` (for example `taskset -c 2-7 make mc` gives it six cores). Each corner has its own output folder, so the study neither empties nor waits for `build/signoff/transconductor.sim.psrr`, and a `signoff run` or another `signoff sim` can run beside it. Sample N runs with seed N (`.option seed=N` in its deck), which is how signoff draws the 40 samples of the psrr row, so samples 1 to 40 of each corner are the row's own.

The script prints a line when a corner starts and one when it ends, for example:

```
monte_carlo: tt_27: running 500 samples
monte_carlo: tt_27: 500 of 500 samples, least 60.63 dB, mean 69.65 dB, standard deviation 3.32 dB, 0 under 35 dB, 229 s
```

The study fails, with exit status 1 and the reason, when signoff fails, when any sample failed, and when `values.csv` of a corner does not hold exactly samples 1 to 500, each once, each with a number for `psrr_db`, each run after extraction. A failed sample is never skipped. It also fails when `build/netlist/psrr_tb.spice` or `build/layout/transconductor.gds` changes while it runs, and when the plot comes out at 150 kB or more. The standard deviation is that of a sample (divided by N - 1), and a value counts as under the limit only when it is below 35 dB. The limit and the corners are read from `signoff/transconductor.limits.toml`.

The study writes these files to `build/monte_carlo/`:

| File | Contents |
|---|---|
| `psrr.csv` | corner, sample and psrr_db of every sample (3500 rows) |
| `summary.md` | samples, least, mean, standard deviation and the count under 35 dB at each corner, the run that made them, and the SHA-256 of the bench and the GDS |
| `psrr.png` | a histogram of each corner in 0.5 dB bins on one scale, with the limit drawn dashed, made by gnuplot with its `png` terminal (`pngcairo` where `png` is missing) |
| `histogram.dat`, `psrr.gp` | the bins and the gnuplot script behind the plot |
| `runs/CORNER/` | the signoff folder of each corner, with `spec/values.csv` and the deck and log of every sample |
| `runs/CORNER.log` | what `signoff sim` printed for the corner |

`tclsh tests/run.tcl monte_carlo` tests the summary code of the script on the hand case `tests/cases/monte_carlo_values.csv`, together with a missing value, a garbled one and a wrong sample count, which must fail.

## Results

These figures come from `taskset -c 2-7 make mc` on commit 41b2067, with the working tree as it stood. The bench and the layout that it simulated are those that commit 4e841b8 builds:

| File | SHA-256 |
|---|---|
| `build/netlist/psrr_tb.spice` | a5182f9e804105e50971dce23c967841630547f4a87e1ece388f80b1508eda2a |
| `build/layout/transconductor.gds` | 35a8687a6595922651bae0b6755f8b17fe15a1c7b71b851303938824c91772f2 |

| Corner | Samples | Least (dB) | Mean (dB) | Standard deviation (dB) | Under 35 dB |
|---|---|---|---|---|---|
| tt_27 | 500 | 60.63 | 69.65 | 3.32 | 0 |
| tt_m40 | 500 | 60.50 | 70.55 | 4.00 | 0 |
| tt_125 | 500 | 60.20 | 68.19 | 2.67 | 0 |
| ss_m40 | 500 | 59.11 | 69.23 | 3.87 | 0 |
| ss_125 | 500 | 59.03 | 66.98 | 2.60 | 0 |
| ff_m40 | 500 | 61.85 | 71.80 | 4.17 | 0 |
| ff_125 | 500 | 61.20 | 69.31 | 2.77 | 0 |

No sample of any corner comes within 24 dB of the limit. The least over all 3500 samples is 59.03 dB, at ss_125. The spread is larger at -40 C (3.9 dB to 4.2 dB) than at 125 C (2.6 dB to 2.8 dB). Among samples 1 to 40, sample 14 is the least at every corner, and over 500 samples the least lies at most 0.45 dB under it (samples 128 and 216). The first 40 samples of each corner agree with those of the psrr row in the `signoff run` of the same bench and layout within 1e-4 dB.

The run took 26 min 34 s on six cores (cores 2 to 7), from 165 s to 280 s a corner, while other signoff runs shared the machine.

![Histogram of psrr_db at each corner](monte_carlo.png)

`doc/monte_carlo.png` is `build/monte_carlo/psrr.png` from that run, made by `benches/monte_carlo.tcl` with gnuplot 6.0 patchlevel 2 (`png` terminal).
