# Benchmarks

Scripts that measure the project's cost. None is a test: `pytest` does not collect this folder, and
nothing here gates anything.

## `sweep_cost.py`: CPU per table point, one process per point against the sweep

```
python3 benchmarks/sweep_cost.py --jobs 4 --sample 10 [--work DIR] [--json PATH]
python3 benchmarks/sweep_cost.py --library [--json PATH]
```

It runs the default sweep (the default job's cell and corner from `project.toml`, plain netlist, the
refined 13 x 13 grid, 5 supplies) three ways in one run:

- one ngspice process per table point, the straightforward deck (`one_point.sp`): the models loaded with
  `.lib "<kit>/libs.tech/combined/sky130.lib.spice" tt`, one transient at a fixed 1 ps step
  (`tran 1p <tstop> 0 1p`);
- one ngspice process per table point with the sweep's own deck (`decks.ArcDeck.text`: the library's
  section as include lines, the per-point step of `sweep.first_points`), so that the model loading
  and the step can be told apart from the sharing of one process;
- the sweep itself: `sweep.run_unit` on the five units of `sweep.plan` (one ngspice process per supply
  running all 169 points with `alter`, and its re-runs), in a fresh folder, so that no result is read
  back from an earlier run.

The per-point processes run on a fixed sample of each supply's points (`--sample N`, default 25,
evenly strided over the 169 slew-major points, the same at every supply); the sweep runs the whole grid.
CPU per point is taken over what each way ran. The rounds go supply by supply: the sweep's unit and the
per-point sample, the order swapped each round, so that a drift in the machine's load touches both.
`--jobs` is the per-point pool's width (default: the cores).

How it measures:

- CPU: user + system CPU of each ngspice process, from `os.wait4` in `runs.run_deck`; Python's own
  CPU (rendering, reading raw files, measuring) is not counted, and is printed apart for the sweep.
  `run_deck` starts ngspice under GNU time (below), and `wait4` on that process counts GNU time's own
  CPU with ngspice's: about 2 ms per process (1.8 ms, measured with `os.wait4` over 200 runs of
  `/bin/true` under `/usr/bin/time -f %M -o FILE`, 2026-12-17), which the per-point rows carry.
- Transient solve: ngspice's own `rusage trantime` line; the share is the sum of it over the sum of CPU.
- Peak memory: the product's own figure. `runs.run_deck` runs each ngspice process under GNU time
  (`/usr/bin/time -f %M -o <name>.peak_kb`, in a process group of its own) and puts ngspice's peak
  resident memory, kB, in `RunStats.maxrss_kb`; a sweep unit's `stats["maxrss_kb"]` is the greatest of
  its runs' (`sweep.peak`). The per-point rows take each process's `RunStats.maxrss_kb`; the sweep's
  row takes each unit's `stats["maxrss_kb"]`, so its max / median is over units (one process each
  unless the unit re-ran points). `wait4`'s `ru_maxrss` is not used: for a process started from Python
  it is the larger of ngspice's peak and the Python process's (Linux keeps the peak across exec), and it
  showed about 98 MiB, Python's, for every run when the table below was measured. Where GNU time is
  absent, `run_deck` measures no peak (None), and the script stops with a message saying so instead of
  printing a figure; it also stops if any run's figure is missing.
- A check that the benches are the same: the sampled points' 50% delays, measured by the sweep's own
  code, against the sweep's.

`--library` estimates the full library's wall time instead: `sweep.characterise_many` with `--jobs`
equal to the cores (the default) on every roster cell (corners tt, ff, ss; plain and extracted netlists),
timed, netlist extraction included, and scaled by table points to the whole roster. The figure under
"Measured" below was made before the sweep could hold a second input at its sensitising value, on the
four single-input cells (lpflow_clkinvkapwr_1 and _4, lpflow_clkbufkapwr_2 and _8), and scaled by table
points to the whole roster; it has not been run again since. The roster at tt alone was run whole by the
job (README, "Measured figures") (8 cells, 12 arcs at each of 3 corners, 2 kinds, 845 points an arc: 60840 transients). It
prints both the measured and the scaled figure. Its peak memory per ngspice process is read from the
`deck.peak_kb` file that `run_deck` leaves in each run folder, beside `deck.log` (one per run: the count
is checked against the runs, and the greatest against the characterisations' `stats["maxrss_kb"]`).
`--cells`, `--corners`, `--kinds`, `--grid N` and `--supplies N` run a window of it, for a trial of the
script only.

## Measured

`python3 benchmarks/sweep_cost.py --jobs 8 --sample 25`, 2026-12-17, on the project's 8-core machine
(load average 3.95 before, 5.42 after; the per-point samples run 8 at once); 233 s wall.

| way | CPU s per point | points | ngspice processes | share in transient solve | peak memory per process, max / median |
|---|---|---|---|---|---|
| one process per point, `.lib`, fixed 1 ps | 8.864 | 125 (sample) | 125 | 1.8% | 80.4 / 77.3 MiB |
| one process per point, the sweep's deck | 0.4889 | 125 (sample) | 125 | 13.0% | 24.0 / 23.7 MiB |
| the sweep | 0.06059 | 845 (all) | 5 | 94.2% | 24.2 / 24.1 MiB (per unit) |

- One process per point (`.lib`, 1 ps) over the sweep: 146.3 times the CPU per point (target at
  least 60: met). The sweep's deck one process per point over the sweep: 8.1. `.lib` and 1 ps over
  the sweep's deck, both one process per point: 18.1; of the straightforward process's 8.86 s, 8.71 s
  is outside the transient solve, mostly loading the model library through `.lib`.
- The sweep's share of CPU in the transient solve: 94.2% (target at least 85%: met). It ran 845
  transients for 845 points (no re-run); its measurement in Python took 1.7 CPU s more.
- The sampled points' 50% delays: within 0.043% of the sweep's (`.lib`, 1 ps) and identical (the
  sweep's deck).

`python3 benchmarks/sweep_cost.py --library` (`--jobs 8`, the cores), 2026-12-17, load average 0.21
before, 3.58 after: 4 cells (lpflow_clkinvkapwr_1, _4, lpflow_clkbufkapwr_2, _8) x tt, ff, ss x plain,
extracted, 20,280 table points (23,433 transients with re-runs) in 631.8 s wall, netlist extraction
included; 4431.2 ngspice CPU s (0.2185 s per point), 97.5% in the transient solve; peak memory per
ngspice process max 43.0 MiB, median 30.3 MiB (191 processes). Scaled by table points to the whole
roster (60,840 points): 1895 s (31.6 min) with `--jobs 8`. The scaled figure is not a run.

The machine's speed drifted by about a third over the day (the default job of the code before this
change, commit 446a310, took 194 s at one hour and 254 s at another with the same command), so figures
from different hours compare only roughly.

## `monitor_sizes.py`: what each of the monitor's size choices gives

```
python3 benchmarks/monitor_sizes.py --jobs 5 [--out DIR]
```

The monitor of `project.toml` [study.monitor] against one change at a time (MP1 1 um, MN1 0.42 um,
CX 10 fF, CY 0.5 pF), at tt, ff and ss: VX without noise, VX and VY's least value under the study
sweep's largest noise (200 mV dip and 200 mV bump, 200 ps flat top from the clock edge), and what is
left on CX and on the delay line's output at each rising edge of a 1 GHz clock with noise in every
other cycle. It prints a Markdown table; the README's "The monitor" cites its run of 2026-12-17.

## `reference_accuracy.py`: the unseen-point reference runs against a much finer fixed step

```
python3 benchmarks/reference_accuracy.py [--jobs N] [--cells a,b] [--corners tt,ss] [--skip-old] [--out DIR]
```

For each roster cell (its first arc, plain netlist) at tt and ss, nominal supply, at five points no
table uses (the first and last unseen slew x the first and last unseen load, and the middle one): the
reference as the checks run it (`checks.reference.run_reference`: its probe, then the fitted window and
step), the same windows at a fixed step of min(0.1 ps, the fitted step / 10), taken as the truth, and
the runs the reference replaced (a fixed 0.5 ps step over a window of 2 x ramp + 0.2 ns + 80 ns per pF).
Each crossing time of both output edges is compared with the truth; the figure is the worst ratio of
the error to a tenth of the specification's unseen-point bound (0.5% or 0.2 ps, whichever is larger).
It prints one Markdown row per cell and corner, with the CPU of the new and the old runs (getrusage of
the process and its children) and their steps a point (window / largest step). `--skip-old` leaves the
old runs out (the x16 cell's take long at its largest loads, and at ss its smallest point's edge does not
end within their window).

## `history_effect.py`: how long an input must be held before an edge

```
python3 benchmarks/history_effect.py [--jobs N] [--cells a,b] [--out DIR]
```

Each roster arc at tt (plain netlist, nominal supply), at four points of its refined grid: the delay
and transition of each output edge after its input was held 0.25 to 30 ns at the opposite level, and
from the DC operating point, measured as the sweep measures them at a fixed 0.5 ps step. Writes a CSV
and a figure, and prints the worst difference from the settled value per arc and hold; the README's
"Measured figures" and `reports/history-effect.md` cite its run.

## `corner_cost.py`: a corner with the old and the new checks, side by side

```
python3 benchmarks/corner_cost.py --cores 2-7 --jobs 6 [--repeat 1] [--old COMMIT] [--out DIR] -- RUN ARGS
```

Runs the same `usable-droop run` request with two source trees, alternating, pinned to the same cores:
the old one a commit checked out by `git worktree` into a scratch folder outside the repository (by
default 3201912, the tree before the checks were sized to the point), and this tree. For each run it
reads the job's summary.json (the sweep's wall time and ngspice CPU, the whole job's wall time, and in
the new tree each check's wall time and ngspice CPU) and the CPU of the whole process tree
(getrusage of the children), and prints a Markdown table and the ratios.

## `layout_stress.py`: SA and SB of each roster transistor

```
python3 benchmarks/layout_stress.py [--cells a,b] [--out FILE.md]
```

Extracts each cell as the extracted netlist does (Magic on a copy of the kit's .mag, in a temporary
folder of the tool's own) and prints, per transistor, its w, l, and the SA and SB that
`usable_droop.layout` measured (with the number of strips of constant distance its width was cut
into), then the (sa, sb, sd) the kit's CDL netlist gives the same cell's devices. `reports/sasb-tt.md`
cites its run.
