# usable-droop

usable-droop characterises cells of the sky130A kit's `sky130_fd_sc_hd` library with ngspice 45 and
builds a supply-noise study on the results. Its roster is the specification's seven lpflow cells
(lpflow_clkinvkapwr_1 and _4, lpflow_clkbufkapwr_2 and _8, lpflow_isobufsrc_1, lpflow_inputiso1p_1,
lpflow_isobufsrckapwr_16) and nor2_1, the monitor's control gate: twelve timing arcs in the kit's
Liberty, each characterised here. It is a Python 3.11
package for a graduate course on timing models: students meet supply noise as something they can
trace back to a circuit, not as a single derate.

From the kit's own netlists and layouts it runs ngspice in batch on generated decks, reads the binary
raw files with NumPy and SciPy, and writes:

- NLDM Liberty, one file per cell, corner and netlist kind (plain, from the kit's SPICE netlist;
  extracted, from the kit's layout with Magic), with delay and transition tables, pg_pin groups
  (VPWR, VGND, KAPWR, VPB, VNB), related_power_pin, related_pin, timing_sense, timing_type, function
  and power_down_function strings, max_transition and max_capacitance (from the tables' own ends),
  rise_capacitance and fall_capacitance (from the runs), the kit's non-measured attributes (always_on,
  is_isolation_cell, isolation_cell_data_pin / enable_pin, clock, cell_footprint, related_bias_pin,
  physical_connection), leakage_power per state and cell_leakage_power (from the project's own DC runs),
  and `when` / `sdf_cond` on an arc that only some values of the other inputs sensitise (no internal
  power tables yet: UNMET.md);
- a waveform side file: the times at which the output crosses a fixed set of fractions of the rail,
  indexed by supply, input slew and output load (ECSM-style output waveforms).

Thresholds, slew derate, units and index grids come from the kit's Liberty header and cells; none is
typed in. The model corners tt, ff and ss are paired with the kit's Liberty as the kit's own OpenLane
configuration pairs them. The specification's checks compare the results with the kit's shipped
tables and with direct transistor-level runs, and have OpenSTA and Yosys read every library written;
the limits are the specification's, and a check that cannot run fails. Which checks are built yet is
shown in the module map below.

The study is the charge-sampling supply-noise monitor of "Power Supply Noise Monitor for Signal
Integrity Faults", built here in sky130, with the chain delay under supply noise predicted three ways:
from the stored waveforms (method a), from the linear DC sensitivity H0 of "Analysis of Power Supply
Noise Induced Jitter of I/O Subsystems with Multiple Power Domains" (method b), and by a direct transient
run (method c, the reference). Method (a) misses the specification's bound on cases it never saw at every
corner, and H0 misses its DC check at the lowest stored supply (measured, UNMET.md). See "The study"
below.

What is not built or not met stands in [UNMET.md](UNMET.md), the project's one list of unmet parts.

## On a fresh machine

Needs: Python 3.11, ngspice 45, OpenSTA (`sta`), Yosys and Magic on PATH, and the sky130A kit under
`$PDK_ROOT` (so that `$PDK_ROOT/sky130A` exists).

First, install and run the default job (`sky130_fd_sc_hd__lpflow_clkinvkapwr_1` at tt, both netlist
kinds, into `build/`):

```
python3 -m pip install -e . && usable-droop run
```

The whole roster at tt, both netlist kinds, into `build/` (the run behind the figures in "Measured
figures" below): `usable-droop run --cells all`.

The monitor study at tt, ff and ss into `build/study/` (about 150 to 190 s on 6 or 7 workers; "The
study" below):
`usable-droop monitor`. The delay of a chain case by the direct transient:
`usable-droop predict tests/cases/study/quiet_chains.json --method c`; by the stored waveforms, from the
side files of a run of the chain's cells: `usable-droop run --cells lpflow_clkinvkapwr_1 --kind plain
--out build/inv` then `usable-droop predict tests/cases/study/dev_tt.json --method a --waveforms
build/inv`. Methods (a) and (b) against (c) on the unseen set at tt (the side files of the same run):
`usable-droop compare tests/cases/study/unseen_tt.json --waveforms build/inv --out build/compare`.

Second, run the tests. `.ci/run` reads the command between the two markers below and runs exactly it.

<!-- test-command -->
```
python3 -m pytest -q
```
<!-- /test-command -->

`bash .ci/run` does what CI does: it installs what it uses, checks that ngspice 45, `sta`, `yosys`
and `magic` are on PATH and that `$PDK_ROOT/sky130A` exists, runs the test command above, and prints
UNMET.md at the end, after a pass or a failure. It counts a run of no tests, a time-out, and a run
stopped by a signal (which also ends the test command) as failures (`tests/test_ci_script.py`, on a copy
of the script with stub tools). The
configuration test reads the specification from `../shared/specification/` (the `shared/` folder
beside the repository) and fails when that folder is absent.

## Running a job

`usable-droop run --help` lists the options: cells (`--cell`, repeatable, or `--cells` with a
comma-separated list, the library's prefix optional, or `all` for the roster; `--any-cell` for a kit
cell that is not on the project's roster), `--corner`, netlist kinds (`--kind`), `--out`, `--jobs`, a
window of each cell's own grid (`--slews`, `--loads`: slices of its refined axes; `--supply-count`; the
planted-fault tests and CI's sample use a window), the checks to run, `--keep-raw`,
`--stop-after-units N` and `--quiet`.

- **Progress.** A long run prints a line on standard error as each unit of the sweep ends: units done
  out of all, points, transients run, the rate, and the time left estimated from the units run so far;
  then a line as each check step starts (step k of all, the time so far, the time left estimated from
  the steps done) and a line as each run of a check ends (runs done of all, the rate, the time left).
- **Own folders only** (`folders.py`, one implementation for `run`, `monitor`, `compare` and `predict --work`). A
  folder is the tool's own when it holds `.usable-droop-folder`, written when the tool makes it (or
  takes an empty one). An empty path, the filesystem root, a file, and a folder that exists, is not
  empty and holds no marker are refused; nothing is ever removed outside an own folder. A name made
  from user input (a cell, a corner, a stage, a case id) must be one plain name (letters, digits and
  `_ . + - =`, not starting with a dot) before it is used.
- **One command per folder.** The command holds a lock on its folder (`.usable-droop.lock`, with its
  process id) for as long as it runs; a second command into the same folder is refused with that
  process id. While it runs, `INCOMPLETE` says what was started, when and by which command.
- **Check first, replace last.** The whole request is checked before anything is written or removed:
  its values, the kit, the tools, the folder, and every `result.json` already under its `runs/` (one
  that does not parse is refused, named). The results are built in the folder's `.building/` and
  replace the previous run's only once complete (`report.md` and `summary.json` last), after which
  `INCOMPLETE` is removed. A run that stops early (Ctrl-C, a check that cannot run,
  `--stop-after-units`) leaves the previous results as they were, and `INCOMPLETE` with a line saying how
  it ended; `runs/` stays, for the resume.
- **Resume.** The sweep's unit of work is one arc at one supply: one ngspice process runs every grid
  point of it. Each unit writes its measured results into its run folder (`result.json`, written under
  a temporary name and renamed, so it is whole or absent). Run the same command again and the finished
  units are read back, not run: only units whose inputs are unchanged (the deck's text, the model
  library's section and every file it includes, the netlist, the measurement settings, all hashed). An
  extracted netlist is written in a canonical form (its capacitor lines sorted: Magic writes them in a
  different order on each run), so extracted units resume as plain ones do
  (`tests/test_bad_invocations.py` interrupts a job over both kinds and counts no finished unit run
  again).
- **Raw files** are deleted once measured; `--keep-raw` keeps them.
- **Nothing unchecked is published.** The job writes every arc into candidate files (`staging/`), runs
  every gate on them, and publishes into `liberty/` and `waveforms/` only the arcs that passed every
  gate. An arc that misses any gate is left out of its Liberty and its side file; a cell with no arc
  left gets neither file (and its arcs stand on UNMET.md). `summary.json` lists each arc left out under
  `left_out` with the gates it missed. The report's first line is `PASS` when every arc was published,
  else `PARTIAL`, naming every arc published and every arc left out with each missed figure and its
  limit.
- **Refusals.** Exit code 2, one line, no traceback, and nothing written or removed, for: an unknown
  cell, an empty cell list (`--cells ,`); a cell not on the roster (without `--any-cell`); an unknown
  corner or one not built yet (`project.toml` [build]); `--jobs` below 1 (above the cores it is capped
  at them, with a notice); a missing or garbled kit Liberty (the file and its line); a missing tool; a
  folder that is not the tool's own or is in use; a garbled window of the grid; a supply count outside
  2 to 17 (17: one supply per 25 mV over the 0.4 V span, the study's finest step between dip amplitudes;
  a finer axis adds a whole unit of runs per arc at depths the study never applies); a garbled result
  file of an earlier run.
- **Exit codes**, one set for every command (`commands.py`): 0 the command ran to its end (the report's
  first line, or the output, gives the verdict); 1 it failed (a check could not run, or a case could
  not be predicted; the previous results stand; the error is in `INCOMPLETE` and `traceback.txt`); 2
  refused; 3 stopped as asked by `--stop-after-units` (the same command resumes); 130 interrupted
  (Ctrl-C), with one line. A bare `usable-droop` prints its usage and exits 2; `--version` prints the
  version.

## Arcs, side inputs and the swept rail

- **Which arcs.** Each timing group the kit's Liberty lists for a cell is an arc to characterise
  (`arcs.cell_arcs`). The other inputs are held at values that make the output follow the related pin,
  found by evaluating the kit's function string at every assignment of them (`functions.sensitisations`),
  never typed. Where several assignments sensitise an arc, each is characterised as its own arc and its
  timing group carries `when` and `sdf_cond` (tested on a made-up three-input function,
  `tests/cases/functions/three_input.toml`); every arc of the roster has exactly one assignment, so the
  roster's files carry neither, as the kit's do not. A side input held at 1 is tied to its own related
  power rail, one held at 0 to its related ground rail. `tests/test_arcs.py` shows, for every arc of the
  roster, that the values sensitise it, by evaluation and in ngspice (the output switches both ways with
  the kit's sense).
- **Which rail is swept.** The output pin's related_power_pin: KAPWR for the four KAPWR cells and
  lpflow_isobufsrckapwr_16, VPWR for lpflow_isobufsrc_1, lpflow_inputiso1p_1 and nor2_1. Every other rail
  stays at its kit voltage. lpflow_isobufsrckapwr_16's input stage (A and the pfets on VPWR) sits on VPWR
  while X and SLEEP sit on KAPWR: KAPWR is swept and VPWR held at its nominal 1.8 V, so its A input
  swings to 1.8 V at every supply of the sweep while X swings to KAPWR. Each Liberty file's opening
  comment names the swept rail and the rails held, and the side file holds them (`swept_rail`, `held`).
- **Wells follow their rails**: VPB on KAPWR where the cell has KAPWR (else on VPWR), VNB on VGND. In
  lpflow_isobufsrckapwr_16 the pfets whose source is VPWR therefore see their well below their source
  by as much as KAPWR is below 1.8 V (0.4 V at the lowest supply); this follows the cell's keep-alive
  use (its well must stay on the always-on rail when VPWR is off), and its effect on the tables was not
  measured apart.
- **Pin limits and power-down.** An input's max_transition is the largest slew characterised; an
  output's, the largest transition its own tables reach (within those slews and its max_capacitance);
  every output's max_capacitance is the largest load characterised: the tables' own ends (each file says
  so in its opening comment), not limits of the cell. (An output limit of the largest input slew, written
  before, made OpenSTA report `max slew ... VIOLATED` at a load the file allows: 1.81 ns against 1.5 ns on
  nor2_1 at tt.) Every library written is checked by OpenSTA at its own limits (`checks/limits.py`): each
  arc's cell alone, its input at its max_transition and its output at its max_capacitance, and
  `report_check_types -max_slew -max_capacitance` must show both MET. Each output's
  power_down_function is copied from the kit's cell, as its function string is.
- **Leakage power** (`leakage.py`, `templates/spice/leakage.sp`): each state of the kit cell's
  leakage_power groups (its `when`, one full assignment of the inputs) at its DC operating point, every
  input held at the state's value on its related rail and every rail at the library's voltages, wells on
  their rails; the leakage is the power drawn from the rails, -sum(V x I) over the rail sources, in the
  library's leakage_power_unit, and cell_leakage_power their mean (as the kit's files give it). ngspice's
  default gmin (1e-12 S across every junction) would add about 1.8 pA a node at 1.8 V, the size of the
  leakage itself, so the deck sets 1e-18 S (lpflow_clkinvkapwr_1, tt, A low: 1.84 pA with the default,
  0.040 pA at 1e-18 S and at 1e-21 S). A test holds each state within 2% of an independent transient of
  the same state held 10 ns. The report sets each state beside the kit's value (reported, not gated: the
  specification's kit gate names timing tables). At tt, plain netlists, every roster cell, the project's
  states ran from 0.06 to 12.4 times the kit's (nor2_1 A&!B and lpflow_inputiso1p_1 A&SLEEP at the two
  ends), measured on 2026-12-18 by a script outside the tree that called `leakage.measure` on each cell;
  a whole roster run with the leakage in its report was not made.
- **The kit's other attributes.** The non-measured cell, pin and pg_pin attributes of `kit.CARRIED` are
  carried as the kit writes them; rise_capacitance and fall_capacitance are each input edge's own
  charge over the swing, median over the grid (`sweep.input_capacitance_by_edge`; capacitance is the
  median of their mean). Every other attribute or group of a kit cell is on `kit.NOT_WRITTEN` with its
  reason (internal_power, not built yet; driver_waveform_rise/fall, which name a library group the
  files do not define), and `tests/test_liberty_writer.py` holds the two lists against every roster
  cell of the kit.

## The extracted netlist's diffusion-length stress (SA/SB)

The combined sky130 models carry BSIM4's layout-dependent stress model (saref = sbref = 1.1 um in the
bins the roster's devices use; ku0 of opposite signs for the nfet and the pfet). Magic's SPICE output
gives no SA or SB, and a device without them is simulated at the reference distance, while the cells'
diffusions end 0.26 um from the outer gates. `layout.py` measures each transistor in the cell's .mag at
the place Magic's .ext file names it, and `netlists.extracted` appends `sa=... sb=...` (um, like w and l:
ngspice scales them by the models' `.option scale=1.0u`, which `tests/test_layout.py` reads back from
ngspice) to its line. The definitions are BSIM4's: SA and SB are the distances from the two gate edges
to the diffusion's edge along the channel, through any neighbouring gate on a shared diffusion (BSIM4's
multi-finger form counts SA + i(SD + L) for the i-th finger the same way); a diffusion edge that is not
straight along the width is cut into strips of constant distance and averaged by BSIM4's form for an
irregular diffusion, 1/(SAeff + L/2) = sum_i (w_i / W) / (sa_i + L/2); SA is the side of the smaller
coordinate (the one-finger stress term is the same with the two exchanged); SD is not written (every
device is one finger). A test layout of the project's own (`tests/cases/layout/sasb_test.mag`) holds an
asymmetric device, two gates on one diffusion, a diffusion that is not a rectangle and a channel along
y, each with its distances written in the test from the drawn rectangles. The planted fault `tests/faults/sasb_at_reference_distance.patch`
(every device at 1.1 um) is caught by the kit gate on lpflow_clkinvkapwr_1's extracted arc
(`tests/test_faults.py`). What the SA/SB changed is in "Measured figures" and `reports/sasb-tt.md`; at
ff and ss, `reports/sasb-corners.md` sets the kit medians of every extracted arc and library with the
layout's SA/SB (the roster runs) beside those of the same netlists with every device at the models'
reference distance (the fault patch applied to a copy, kit gate only, runs named there). The worst table
of an arc and library came closer to the kit with SA/SB at 47 of 48 at ff and 20 of 24 at ss; within
the extracted netlists' 10% on every table, 5 of 48 with (1 without) at ff and 0 of 24 either way at ss,
where the process corner's offset (the nfet too strong against the kit's tables) stays.

## Reading the side file

A side file (`build/waveforms/<cell>__<corner>__<kind>.waveforms.json`) is JSON: for each arc and
output edge, the times at which the output crosses each stored fraction of its rail, indexed
`[supply][slew][load][fraction]`, with t = 0 where the input crosses the kit's input threshold. Units
(`units`), thresholds (`kit`), axes, fractions and supplies are in the file, and each input pin's
capacitance at every stored supply, twice (format version 3): over the whole swing (`input_capacitance`,
as Liberty carries it) and up to the input's threshold crossing (`input_capacitance_to_threshold`, the
load one stage sees from the next up to its delay threshold; method (a) uses it). Read it with the project's
reader, which checks it, and look it up between the stored points as the unseen-point gate does:

```python
from usable_droop.writers.sidefile import read_sidefile, crossing_times

ws = read_sidefile("build/waveforms/sky130_fd_sc_hd__lpflow_clkinvkapwr_1__tt__plain.waveforms.json")
arc = [a.related_pin + "->" + a.pin for a in ws.arcs].index("A->Y")
t = crossing_times(ws, arc, "fall", supply=1.75, slew=0.1, load=0.01)   # one time per fraction, ns
dict(zip(ws.fractions, t))          # {0.1: ..., 0.5: the delay at the kit's 50%, ..., 0.9: ...}
ws.arcs[arc].edges["fall"][0, 4, 6]  # the nine stored times at the nominal supply, 5th slew, 7th load
```

`crossing_times` is quadratic in slew through the three nearest stored slews, linear in load, and
quadratic in supply through the three nearest stored supplies; a supply, slew or load outside the stored
axes is refused (`OutsideAxis`): the reader never extrapolates. Quadratic in slew because bilinear
missed at ss: on lpflow_clkinvkapwr_1 (plain, the refined grid, supplies 1.6 to 1.2 V) the bilinear
lookup was at 1.184 times the unseen-point bound at 1.565 V, and already at 0.593 at the stored 1.6 V,
where no supply is interpolated; the largest slews (2.4 to 5 ns at ss) put the output's 10% crossing
close to the input's threshold crossing, where the bound's 2 ps floor holds, and the crossing bends with
slew there. Halving the supply spacing left the top interval at 0.959; reading the same side file
quadratically in slew gave 0.558 at 1.565 V and 0.156 at 1.6 V (measured on the run
`usable-droop run --corner ss --kind plain --checks kit,unseen --jobs 2` of 2026-12-18 08:08 (the issue-9 code before this change), its side
file read both ways against the same reference runs by a script outside the tree). The job's unseen-point gate reads the side file this way at
a supply drawn inside every interval between the stored supplies (a fixed seed, never a stored supply)
and at points no table uses in every interval of the slew and load axes, the last ones included, and
the report gives the worst ratio to the bound per supply interval. The edge is the output's: for the inverter's A->Y, a falling
output follows a rising input. Each arc also holds the values its other inputs were held at (`side`)
and its `when` (null unless several assignments sensitise it); the file holds the swept rail
(`swept_rail`: `supplies` are its voltages) and the rails held with their voltages (`held`). The format's
version is 3 (version 2 lacked the input capacitances); the reader refuses any other.

## Corners and the kit's lower-supply libraries

`--corner tt|ff|ss` runs the model corner's section of the combined sky130 models, paired with the
kit's Liberty as the kit's OpenLane configuration pairs them: tt_025C_1v80, ff_n40C_1v95,
ss_100C_1v60 (temperature, thresholds, grids and rail voltages from that file). The side file's supply
axis spans nominal down to nominal minus 0.4 V ([sweep] supply_span_v): the study's deepest stimulus,
a 0.2 V dip on KAPWR with an equal 0.2 V bump on VGND ([study.sweep] amplitude_v, applied to both rails),
which a test holds equal.

Beside its own file, the kit ships Liberty files of the same process corner and temperature at lower
supplies: ff_n40C_1v76, ff_n40C_1v65 and ff_n40C_1v56 beside ff_n40C_1v95, and ss_100C_1v40 beside
ss_100C_1v60 (`kit.lower_supply_libs`; tt has none). Each is characterised as extra points: a sweep of its
own at its one supply, on its own file's index points refined (its loads differ from the nominal file's,
and ss_100C_1v40's slews reach 10 ns), with every rail at its voltage as that file states them, and
written as a Liberty file named as the kit names it (`<cell>__ff_n40C_1v56__plain.lib`, its
operating_conditions `ff_n40C_1v56`). Each is gated exactly like the nominal one: the kit median against
the kit's file of that supply, unseen points at that supply, the library reads, and a timed path per arc
at that supply; an arc that misses is left out of that file alone and listed. They carry no side file:
the corner's own side file spans the supplies. The report adds H0 between the nominal and each lower
supply, per cell, netlist kind, arc and delay table, from the project's two Liberty files and from the
kit's two (`checks/h0.py`): the change of delay per volt, (d(V_low) - d(V_nom)) / (V_nom - V_low),
median over the lower file's index points inside every grid compared. It is reported, not gated.

## Runs and their cost

How the sweep drives ngspice, and why; each figure names the run that made it.

- **The models, as the section's lines.** Each deck carries the model library's corner section
  (`kit.model_section`: the lines between `.lib tt` and `.endl tt` of
  `libs.tech/combined/sky130.lib.spice`, each include made absolute) instead of
  `.lib "sky130.lib.spice" tt`. On this machine ngspice 45 took 7.1 s to load the `.lib` line and
  0.3 s to load the section's lines (`rusage` "Netlist loading time", one deck of
  lpflow_clkinvkapwr_1 each way, 2026-12-17), and the two gave byte-identical raw files;
  `tests/test_units.py::test_section_lines_and_dot_lib_give_byte_identical_runs` checks both on every
  run of the tests.
- **One process per unit, `alter` between points.** A unit (one arc at one supply) is one ngspice
  process over all its grid points; each point changes the input source's PWL and the load capacitor
  with `alter` and runs its own `tran`, with no `reset` and no re-parse of the deck.
- **Every measured edge from a settled state.** Each point is two transients, one per input edge, each
  starting from ngspice's DC operating point with the input at its starting value. Before, both edges
  ran in one transient and the second followed the first after a short hold (about 0.22 ns at the points
  checked); on arcs whose input drives two pfets in series the output's rising edge then came out early:
  nor2_1 A->Y by 3.7% at 0.25 ns of hold and still 1.1% after 30 ns (figures per arc below, "The history
  effect"). The reference runs of the checks start each edge from the operating point by their own
  means (their own deck's parameters and `reset`), and playback judges each edge first in its own
  transient, from the operating point. `tests/test_history.py` holds the stored delay and transition of
  nor2_1 A->Y and lpflow_isobufsrc_1 SLEEP->X to a tenth of the unseen-point bound against such a run,
  and catches the planted fault `tests/faults/sweep_hold_shortened.patch` (the old short hold) on nor2_1
  A->Y. A point costs two operating points more than before, and its two windows are each as long as
  one half window was: the whole roster's sweep at tt took 5552 ngspice CPU s with the settled start
  (commit 8d13439) against 5627 s without it (commit b4e2b85), the same 6 cores, 2026-12-18.
- **The step and the window, per point, from the arc's own probe.** Each arc is first probed: the four
  corners of its slew x load grid at the nominal and the lowest supply (`sweep.probe_units`, two units
  of four points, resumed like any unit), by the first rule: a largest step of (2 x the input ramp +
  0.2 ns + 40 ns per pF of load) / 1000 (`step_divisor`; `sweep.first_step`) over a window of the ramp,
  0.2 ns and 40 ns per pF. Every point of the arc then starts from what the probe measured
  (`sweep.DriveFit`, bilinear in slew and load between the corners, linear in supply): a half window of
  1.5 times what its edges are estimated to need (`fit_window_factor`: the input's threshold crossing,
  the output's last stored crossing, and 1.5 times the span of its crossings for the tail), and a
  largest step of the smaller of the whole transient / 1000 and the faster edge's estimated transition
  (20% to 80%) / 40 (`fit_steps_per_transition`, twice the check below). After the run, each output
  edge's transition must span at least 20 steps (`min_steps_per_transition`), or the point runs again
  with its step at that transition / 50 (`steps_per_transition`) in a window cut to what its measured
  edges need (`sweep.settled_half`); a point whose output has not settled runs again with its window
  doubled and the same step. The 40 ns per pF of the first rule was several times too long for the x8
  and x16 cells, whose points then took a step too coarse for their edges and ran twice.
  Measured against a 0.1 ps reference on lpflow_clkinvkapwr_1 (plain netlist, the refined grid's rows
  and columns 0, 3, 6, 9, 12, at the nominal and the lowest supply, tt and ss; an exploration run of
  the sweep's decks, 2026-12-17, whose script is not in the tree, with the first window of that time,
  2 x ramp + 0.2 ns + 40 ns/pF, as the measure of the step, and windows three times as long): that
  measure / 1000 kept every delay within 0.09% and every transition within 0.07%; / 400 reached 0.35%
  in delay; a step of the point's own transition / 50 alone reached 0.36% in delay at small slews and
  large loads, where the input's ramp is short against the step. `tests/test_step.py` holds the sweep,
  as it runs (probe first), to 0.2% in delay and 0.5% in transition against a 0.1 ps reference on a
  fixed sample (the grid's four corners and its middle, nominal and lowest supply, tt and ss) on every
  run of the tests.
- **The checks' own runs, sized to the point.** The unseen-point reference runs (`checks/reference.py`)
  keep their own deck and ngspice's own `meas`, and size each point by a probe of their own (not by
  the sweep's results): a wide window at a coarse step finds each edge, and the reference pass then
  takes the window those edges need at a largest step of the faster edge's transition / 100
  (`reference_steps_per_transition`), where a fixed 0.5 ps over 80 ns per pF was taken before. Their
  accuracy against a fixed step of min(0.1 ps, their own / 10) is measured for every roster cell at tt
  and ss by `benchmarks/reference_accuracy.py` (figures below) and held by `tests/test_reference.py`
  within a tenth of the unseen-point bound (0.5% or 0.2 ps) on a fixed sample, where a step ten times
  coarser misses it. Measured (`python3 benchmarks/reference_accuracy.py --jobs 1 --skip-old --cells
  lpflow_clkinvkapwr_1,lpflow_clkbufkapwr_8,lpflow_isobufsrckapwr_16,nor2_1 --corners tt,ss`, commit
  66c8f7e, started 2026-12-18 05:55; five unseen points a cell, the largest unseen load among
  them, every crossing of both edges), the worst error as a ratio to a tenth of the bound: 0.306 (tt) and
  0.870 (ss) for lpflow_clkinvkapwr_1, 0.102 and 0.556 for lpflow_clkbufkapwr_8, 0.084 and 0.357 for
  lpflow_isobufsrckapwr_16, 0.150 and 0.397 for nor2_1; the worst 50% crossing 0.085% from the finer step.
  Steps a point: 1,600 to 59,000 (the fastest edges of the x16 cell take the most), where the old runs'
  window and 0.5 ps step gave 1,100 to 786,000 (counted, not run: `--skip-old`). The playback runs take a largest step of the point's faster stored transition / 50
  (`playback_steps_per_transition`) where a fixed 1 ps was taken; the timed path's window follows
  OpenSTA's arrival on the path (4 times it past the input ramp, doubled while the output has not
  settled) where 2 ns was taken. The playback and the other checks sample the points of the job's own
  grid window: playback the first, middle and last of its slews and two of its loads (module docstring
  of `checks/playback.py`), the unseen points one inside every interval of its axes.
- **One pool.** The sweep's units and every check's runs share one pool of `--jobs` workers
  (`runs.sharing`); the checks of a cell and netlist kind start, in a thread of their own, as soon as
  that cell's last unit has ended, while the other cells' units still run. The report gives each
  check's wall time (summed over its steps, which overlap between cells) and the CPU of its ngspice runs
  (wait4); the library reads' OpenSTA and Yosys runs (about 0.1 s each) are not counted.
- **The checks, old against new, side by side** (`python3 benchmarks/corner_cost.py --cores 2-7 --jobs 6
  --old 3201912 -- --cells all --slews 4:7 --loads 10:13 --supply-count 2`, started 2026-12-18 05:26,
  new = commit df88fe3; every roster cell, both netlist kinds, every gate, a window of three slews, the
  three largest loads and two supplies; the old tree first, then the new, on the same 6 cores): old
  2274 s wall, 7024 s CPU of the whole process tree (sweep 37 s wall, 183 ngspice CPU s; checks 2231 s
  after it); new 220 s wall, 1138 s CPU (sweep 37 s wall, 74 ngspice CPU s; its checks' ngspice CPU:
  unseen points 256 s, playback 592 s, timed path 73 s). Old / new: 10.4 in wall time, 6.2 in CPU. The
  whole roster at tt took 2806 s on 6 workers with the new checks (below, "Measured figures"), against
  8727 s on 7 workers with the old ones on 2026-12-17; scaled to 8 workers about 35 min, past the
  issue's target of 15 min (UNMET.md). Seven corners (tt, ff and ss, and the kit's four lower-supply
  ones) at that cost would take about 4 hours on 8 workers, a figure scaled from tt's, not a run (ss's
  slower edges cost more).
- **What a run costs** is read from the system, not from Python: each ngspice process's CPU from
  wait4, its peak memory from GNU time (`time -f %M`; wait4's ru_maxrss holds the starting Python
  process's peak, about 98 MiB here, not ngspice's). ngspice's own `rusage` transient analysis time is a
  wall-clock figure, not CPU (two copies on one core each reported 8.92 s against 4.3 s of CPU): the
  report gives it as a share of the runs' wall time, and no test compares it with CPU. The report gives
  these for every job.
- **The benchmark** (`benchmarks/sweep_cost.py`, see `benchmarks/README.md`) runs the default sweep
  two ways, alternating: one ngspice process per point (the `.lib` line, a fixed 1 ps step) and the
  sweep. Figures are in "Measured figures" below.

## The study

### The monitor

The charge-sampling monitor of "Power Supply Noise Monitor for Signal Integrity Faults" (section 2,
Figure 1), built from the kit's cells and devices: a deck template (`templates/spice/monitor.sp`)
rendered by `study/monitor.py`. The transistors are `sky130_fd_pr__pfet_01v8` and `nfet_01v8` of the
combined model library at the corner being run; the cells use their plain netlists (see "Netlists"
below).

```
                kapwr (local supply: the dips)                    vgnd (local ground: the bumps)
                  |
            ck -o| MP1 (n-well on y)
                  |
  y (VY) ---------+-------------+
    |                           |
   === CY (to vgnd)       d3 -o| MP2
    |                           |
  vgnd                          m
                                |
                          g  -o| MP3
                                |
  x (VX) -----------------------+--------------+
    |                                          |
   === CX (to vgnd)                      g --| MN1 (source and body on vgnd)
    |                                          |
  vgnd                                       vgnd

  ck ---+--[nor2_1]-- g --[clkinvkapwr]-- d1 --[clkinvkapwr]-- d2 --[clkinvkapwr]-- d3
  ctrl -+  (VPWR, VPB    (KAPWR, VPB on kapwr; VGND, VNB on vgnd; VPWR on the quiet nominal rail)
           on kapwr)
  g = NOT ck while CTRL = 0; d3 = ck delayed by the NOR and the three inverters
```

Nodes: `kapwr` the local supply (the dips), `vgnd` the local ground (the bumps), `vpwr` the quiet
nominal rail (only the delay-line cells' VPWR pin is on it; no transistor of a KAPWR cell touches VPWR),
`0` the quiet reference, `ck` the clock, `ctrl` CTRL (0 V above vgnd), `g` the NOR's output, `d1` to
`d3` the delay line's outputs, `y` VY, `x` VX, `m` between MP2 and MP3.

The paper gives the parts and their roles, not the exact connections. Each connection derived here, and
the sentence of section 2 (or of the conclusions) that it rests on:

| connection | the sentence it rests on |
|---|---|
| three lpflow_clkinvkapwr cells in a chain on `kapwr` / `vgnd` (a stage list, by default three lpflow_clkinvkapwr_1) | "The three inverters block works as a delay line, whose delay depends on its effective supply voltage." |
| the delay line's input is `g`, the NOR's output | "the input of the delay line is connected to a signal derived from the clock line of the circuit." |
| NOR inputs `ck` and `ctrl`, CTRL at 0 | "The NOR gate works as a control gate to disconnect or test the monitor when desired. When the monitor is working, signal CTRL must be at "0"." |
| the NOR at the front: CK enters the monitor at a NOR input | "By introducing a programmable delay line from the CK signal to the NOR input, we can change the sampling moment": a delay in front of the NOR moves MP3, MN1 and the delay line together, so it moves the sampling moment and leaves the window as it is. |
| MP3's and MN1's gates on `g` (= NOT CK) | "When signal CK is at "0", switch MP3 is open and MP2 is closed. Also, capacitor C_X is discharged through MN1": a pfet is open and an nfet on when its gate is high, so both take the inverted clock, and `g` is the one inverted clock among the parts section 2 names. "The rising edge of the clock line closes switch MP3": `g` falls when CK rises. |
| MP2's gate on `d3`, the delay line's output | "This current charges the capacitor C_X until the output signal of the inverter block changes, opening the switch MP2": `d3` is low while CK is low (MP2 closed) and rises one line delay after the edge (MP2 opens). The line must therefore invert: `study/monitor.py` refuses a stage list that does not. |
| MP2 and MP3 in series from `y` to `x`, MP2 on the `y` side | "Transistors MP2 and MP3 work as switches connected in series between voltage V_Y and capacitor C_X." The order follows the sentence's; the paper does not fix it. |
| MP1 from `kapwr` to `y`; CY from `y` to `vgnd` | "Transistor MP1 works as a switch, which connects and disconnects capacitor C_Y from the local supply line. Capacitor C_Y must be large enough to keep the voltage V_Y practically constant during the sampling process" |
| MP1's gate on `ck` | the same sentence: MP1 is on while CK is low and recharges CY from the local supply, and off while CK is high, the whole sampling period, so that VY holds. The paper does not name MP1's gate; this is a choice. |
| CX, CY and MN1's source on `vgnd`, the local ground | the conclusions: the monitor "check[s] the PSN in the local power/ground lines where the monitor is connected", and "Its output is isolated from the PSN because it uses a locally generated "clean" power supply". The paper does not say which ground; this is a choice, and it decides the sign of a bump's effect (below). |

Other choices the paper leaves open: the n-wells of MP1, MP2 and MP3 are on `y`; the NOR is powered
from the local rails (`kapwr`, `vgnd`); the comparator of section 2's last paragraph (optional in the
issue) is not built, so there is no VOUT.

Sizes (`project.toml` [study.monitor]): MP1 4/0.15 um, MP2 and MP3 1/0.15 um, MN1 1/0.15 um, CY 1 pF,
CX 20 fF. `python3 benchmarks/monitor_sizes.py --jobs 5` (run 2026-12-17 21:23, 27 s) measures the
chosen design against one change at a time, at each corner (VX here is the held sample, the greater of
the two readings):

| change | what it did (worst corner) |
|---|---|
| MN1 0.42 um | 24.1 mV left on CX at a rising edge at ss with the 1 GHz clock (0.51 mV with 1 um): CX no longer resets |
| CX 10 fF | VX doubles (quiet 0.53 to 0.60 V; 0.97 V at ss under the sweep's largest noise, 200 + 200 mV 200 ps wide, against VY 1.59 V): still in the useful range, 0.13 V to spare beyond the 0.5 V headroom where 20 fF leaves 0.56 V |
| MP1 1 um | VY's least value 2.8 mV lower at ss under the largest noise; VX within 2.6 mV |
| CY 0.5 pF | VY's least value 6.9 mV lower at ss under the largest noise; VX within 3 mV |

So the reset of CX fixes MN1, the headroom fixes CX, and MP1 and CY are chosen with margin: the
smaller values would also serve. The figures that judge the choice over the whole sweep are the full
study's (below): VX stays in its useful range, above 0 V and at least 0.5 V below VY (the project's own
definition, `vx_headroom_v`), at every corner.

### The stimulus and dVX

Trapezoids on KAPWR (a dip from the nominal rail) and on VGND (a bump from 0 V), each with its own start
(from the clock's 50% crossing), rise, flat top, fall and amplitude (`study/stimulus.py`), applied
symmetrically as in the paper's section 3 ("The dips are symmetrically applied to the power and the
ground lines"): Vnoise = dip + bump. The sweep (`project.toml` [study.sweep]) is 5 start delays x 4
widths x 6 amplitudes at tt, ff and ss, plus dip-only and bump-only runs at the paper's start and width.
VX is read as VX - VGND at the end of the sampling window (the delay line's output crossing half the
rail, as MP2 opens), in each run; dVX = VX with noise - VX of the same corner's
quiet run. The held sample, 20 ps before the clock's falling ramp starts (before MN1 discharges CX),
is written beside it (`vx_held_v`, `dvx_held_v`): it is some tens of mV higher (charge left between
MP2 and MP3, and MP2 still partly on past the crossing), and the useful range is judged on both.

`usable-droop monitor` runs the whole study into `build/study/` (`--sample ci` the fixed small sample
CI runs: three dips at tt, one at ss): `dvx.csv` (one row per run, pandas reads it), `dvx_check.csv`,
`dvx_<corner>.png` (dVX against Vnoise, a panel per start delay, a line per width), `dvx_corners.png`
(the paper's Figure 2: the three corners at its setting), `paper_<corner>.png` (its Figure 3: the 1 GHz
stimulus), `study.md` and `summary.json`. Each figure's title names the run that made it.

### Chain cases and method (c)

A chain case is a JSON file (`study/cases.py`), one case or a list of them:

```
{"id": "example", "corner": "tt", "stages": ["lpflow_clkinvkapwr_1", "lpflow_clkinvkapwr_4", "lpflow_clkinvkapwr_1"],
 "input": {"edge": "rise", "slew_ns": 0.05}, "load_pf": 0.005,
 "kapwr_dip": {"start_ns": -0.05, "rise_ns": 0.02, "width_ns": 0.1, "fall_ns": 0.02, "depth_v": 0.1},
 "vgnd_bump": {"start_ns": -0.05, "rise_ns": 0.02, "width_ns": 0.1, "fall_ns": 0.02, "height_v": 0.1}}
```

`usable-droop predict CASE.json --method a|b|c [--waveforms DIR] [--json]` prints its delay in ns. The
predictors are chosen by name behind one call (`study/predictors/`), as OpenSTA chooses a delay
calculator: `c` is the direct transient; `a` and `b` read the chain cells' side files in DIR (a `usable-droop
run` output folder, or its waveforms/ folder) and start no transistor-level run (next section).
Conventions, which `a` and `b` follow on the very same stimulus:

- the input is an ideal linear ramp from 0 to the corner's nominal rail (or back) on the global ground;
  its 0-100% time is the slew divided by the kit's slew-threshold span (slew / 0.6 for the kit's 20/80
  thresholds and derate 1), centred on its 50% crossing;
- the trapezoids' starts count from that 50% crossing; each amplitude must be under half the nominal
  rail (the delay is read at that level, and a larger one would move a settled output across it);
- each stage is entered at its input A; a side input (B of nor2_1, SLEEP of the isolation cells) stays
  at its non-controlling value (read from the kit's function), on VPWR or on the global ground;
- wells follow their rails (VPB on KAPWR, or on VPWR in a cell without KAPWR; VNB on VGND); VPWR stays
  at the nominal rail, so a cell without KAPWR sees the bump but not the dip;
- the delay runs from the input's crossing of half the nominal rail to the last output's crossing of
  half the nominal rail, on the edge the stages' senses give; every output must cross that level once;
- the load capacitor goes to the global ground.

A case file that is truncated or garbled, lacks a field, gives a key twice in one object, or holds a
negative width, slew, load or amplitude, a rise or fall that is not positive, or an id that is not a
plain name (it names the case's run folder), is refused (exit 2) with a message naming the field. So is
a case whose first run would take more than 20,000 steps of 0.5 ps (`project.toml` [study] max_steps:
four times the study's own longest first run; a start of 1e6 ns once asked ngspice for 2x10^9 steps),
naming its longest time field, before any run starts. `predict` checks every case before it runs any,
then runs them in a pool (`--jobs`, one folder per case under `--work`, or under a temporary folder
removed at the end, which the output then does not name); a case that fails is named with its reason on
standard error while the others complete, and the exit status is 1.

### Methods (a) and (b)

**Method (a)** (`study/predictors/stored.py`) steps each stage through its stored waveforms, with the rails
of the instant:

- *The frame of an edge.* A rising output runs from its input's low level to the cell's rail (KAPWR, or
  VPWR for a cell without KAPWR); a falling output from VGND to its input's high level. Progress and
  the input's drive are read in that frame, so a VGND bump reaches a rising output only through where its
  input and output stand, a KAPWR dip reaches a falling output only through the input's high level, and
  an input driven past a dipped rail drives harder. The span of the frame is the supply the stored
  tables are read at.
- *The input.* The input's crossings of the side file's fractions in the frame give the stage's t = 0
  (the input threshold) and its slew (between the slew thresholds, over the derate).
- *The load.* The next stage's input capacitance as seen up to its own threshold crossing (the side
  file's `input_capacitance_to_threshold`, from the sweep's input charge up to that crossing); the last
  stage's load is the case's.
- *The output.* Up to the first stored fraction, the output advances at 1 / (that segment's stored
  duration at the supply of the instant). From there its voltage (on the global ground, where the load
  holds it) moves at the rate the stored waveforms give for the input's drive and the supply of the
  instant: for each segment between stored fractions, the rate as a function of drive is read across
  every stored slew (where the input is a ramp, so its drive at the segment's middle is known), scaled
  to the stage's own slew. Before its edge, a held output follows its rail through the holding device
  with the time constant of the other edge's stored tail; the lag it has when its edge starts is
  carried into the edge.
- Under a constant supply and a ramp input, this gives back the stored crossing times within a third of
  the bound (`tests/test_study_compare.py`; 0.29 of it at the largest stored slew, on this machine).

**Method (b)** (`study/predictors/sensitivity.py`) is H0 of "Analysis of Power Supply Noise Induced
Jitter of I/O Subsystems with Multiple Power Domains" (section II, equation 1), from the project's own
tables: the chain's delay at a constant supply is stepped through the same side files (the swept rails
held there, the input swinging to it, crossings read at half of it, as a table point is measured). Vmax
is the nominal rail and Vmin the lowest supply every stage's side file stores: the supply axis spans the
study's deepest dip plus bump, so the secant between its ends is the DC sensitivity over every supply the
cases reach. The prediction is the quiet delay plus H0 times the supply deviation (nominal minus swept
rail plus VGND) averaged over the quiet delay's window: the time-domain form of the paper's sinc
transfer function (its equations 2 and 3), whose DC value is H0.

**Judging them** (`usable-droop compare CASES.json ... --waveforms DIR [--reference FILE] [--first N]
[--dc-count N]`, `study/compare.py`): every case and its quiet twin by (a), (b) and (c) (run afresh);
method (a)'s worst error per corner against the specification's bound for unseen points (5% or 2 ps,
whichever is larger, of the case's method-(c) delay); the median error of the dip-induced change, (a minus
its quiet delay) against (c minus its); method (b)'s figures beside, not gated; H0's DC check (the
chain run at transistor level with its swept rails held at Vmin and at Vmax, against the table line's
delays there, each within the same bound); with `--reference`, the fresh method-(c) delays against the
committed ones. It writes compare.md (first line: PASS, or PARTIAL naming each corner not claimed for
method (a) and its cases), compare.csv, dc_check.csv, a histogram of (a) and of (b) per corner, and
summary.json.

**The case sets** (`study/caseset.py`, `python3 -m usable_droop.study.caseset draw DIR tests/cases/study`):
the monitor's delay line (three lpflow_clkinvkapwr_1), rise and fall in turn, a slew and a load drawn
log-uniformly inside the side file's axes and at least 3% from every stored grid value, and a KAPWR dip,
a VGND bump or both, with random start, edges, width and depth (their sum at most 90% of the stored
supply span), per `project.toml` [study.caseset]. `dev_<corner>.json` (seed 11, 12 cases a corner) is
the development set: method (a)'s choices above were tried on it. `unseen_<corner>.json` (seed 2027, 40
cases a corner) was drawn after method (a)'s last change and judged once; its method-(c) delays are in
`unseen.reference.json`. An earlier unseen set (seed 2026) was judged once before the change of the
stage load and is retired (figures under "Measured" below). CI runs the first 8 cases of each corner
afresh, with the DC check on the first 2 (`tests/test_study_compare.py`).

### The checks

- **Quiet chains against OpenSTA.** The quiet chains of `tests/cases/study/quiet_chains.json`, timed by
  OpenSTA with the project's own tt Liberty (`libs/`, plain netlists; `study/sta_check.py`), must agree
  with method (c) within the specification's 10% for whole timed paths. A case with a stage whose
  Liberty has no timing arc (today lpflow_isobufsrckapwr_16, whose plain arcs missed the kit gate) is
  not timed and stands on UNMET.md.
- **The independent estimate of dVX** (`study/checks.py`): the change in the delay line's delay, by
  method (c) on the line alone (its stages driven by a linear ramp of the NOR output's measured slew,
  loaded by 2 fF for MP2's gate, the noise moved by the measured clock-to-NOR delay), times CX's
  charging rate at the quiet window's close, measured in a separate quiet run with MP2's gate on VGND.
  It fails on a factor of 2 or a wrong sign; points with |dVX| under 5 mV are not judged and are counted.

### Measured

From the full study, `taskset -c 2-7 usable-droop monitor --out /work/runs/study-full --jobs 6`
(started 2026-12-17T21:31:21 on this project's 8-core machine, while CI ran on the other two cores; its
report is `reports/study-full.md`): 420 monitor runs and 405 method-(c) runs in 184 s wall. dVX is read
at the end of the sampling window.

| corner | VX quiet (window end / held) | window CK -> line | VX range over the sweep (both readings) | least VY at the read | dVX per ps of window change | dVX per mV of Vnoise (100 ps from the edge) | dVX at Vnoise 100 mV (100 ps from the edge) |
|---|---|---|---|---|---|---|---|
| tt (25 C, 1.80 V) | 0.239 / 0.292 V | 117.5 ps | 0.224 to 0.529 V | 1.781 V | 4.08 mV/ps | 0.372 mV/mV | 37.1 mV |
| ff (-40 C, 1.95 V) | 0.210 / 0.268 V | 86.5 ps | 0.199 to 0.423 V | 1.931 V | 5.28 mV/ps | 0.340 mV/mV | 25.5 mV |
| ss (100 C, 1.60 V) | 0.263 / 0.311 V | 179.2 ps | 0.247 to 0.641 V | 1.584 V | 2.63 mV/ps | 0.202 mV/mV | 25.9 mV |

- No run of the sweep left VX's useful range at any corner.
- **The paper's 1 GHz stimulus is resolved at tt, ff and ss**. It was run at Vnoise 100 mV (50 + 50 mV)
  and 200 mV (a 100 mV dip with an equal bump), 100 ps wide, in every other cycle.
  - The sampling window (87 to 203 ps) closes well within the 500 ps half period.
  - At each rising edge CX holds at most 0.51 mV, and the line's output is back at 0 V.
  - Each noisy cycle's dVX is within 2.2% of the single-edge dVX.
  - Narrower dips at 1 GHz: 50 ps is resolved at every corner. 25 ps is resolved at ff (both
    amplitudes) and at tt at 200 mV. It is not resolved at ss (dVX -2 to -5 mV), nor at tt at 100 mV
    (4.1 mV, under the 5 mV criterion).
- **Quiet chains against OpenSTA**: the five cases that can be timed agree with method (c) within
  -1.13% to +6.71%. tt.isobufsrckapwr16 is not timed (UNMET.md).
- **Independent estimate of dVX**: within the factor of 2 at every dip-only point (estimate / measured
  0.97 to 1.03) and at most dip+bump points (0.50 to 1.40). It misses at 20 of 83 judged points at tt,
  13 of 75 at ff and 15 of 112 at ss (UNMET.md gives each one and the reasons):
  - every bump-only point (0.18 to 0.46): the estimate's chain case takes its input from the global
    ground, as the chain convention says, while in the monitor the NOR's low level rides on the bump
    (measured);
  - narrow, early or late dips whose dVX at the window's end is 5 to 9 mV (not measured further).
  The CI sample passes.
- **Time per method-(c) prediction**: median 0.86 CPU s, 0.88 s wall (one ngspice process per case;
  the model section is included in it).
- **Methods (a) and (b) on the unseen set** (`usable-droop compare tests/cases/study/unseen_tt.json
  tests/cases/study/unseen_ff.json tests/cases/study/unseen_ss.json --waveforms DIR --dc-count 40` at commit
  b54af7f, started 2026-12-18 13:14 on two cores; DIR held lpflow_clkinvkapwr_1's side files, plain
  netlist, from `usable-droop run --cells lpflow_clkinvkapwr_1 --kind plain --corner C --checks kit` at
  commit 90f9d1a; a later commit made method (a) faster and gave the same delays within 1e-10 ps on the
  development set). Worst error against (c) in times the bound (case, signed error), share of the 40
  cases within the bound, and the median error of the dip-induced change:

  | corner | (a) worst | (a) within | (a) change, median error | (b) worst | (b) within | H0 table / DC pair, median |
  |---|---|---|---|---|---|---|
  | tt | 4.90 (unseen.tt.007, +24.5%) | 80% | 38.4% | 4.67 (+23.3%) | 75% | 0.927 |
  | ff | 3.88 (unseen.ff.016, -19.4%) | 88% | 27.9% | 4.66 (+23.3%) | 78% | 0.940 |
  | ss | 5.67 (unseen.ss.030, +28.3%) | 75% | 17.7% | 4.65 (+23.3%) | 50% | 0.882 |

  Method (a) is therefore claimed at no corner (UNMET.md names every case that missed). H0's DC check
  missed at the lowest stored supply (tt 16, ff 3, ss 30 of 40 cases; ss also 7 at 1.6 V; worst 2.06
  times the bound): the chain stepped through the tables at a constant supply is faster than the
  transistor-level chain there (median -3.3% at tt 1.4 V, -6.9% at ss 1.2 V). On the development set
  (the same command on `dev_*.json`, final code) method (a) met the bound on 75% (tt), 92% (ff) and 83%
  (ss) of 12 cases each. The retired unseen set (seed 2026), judged once at commit aff2d28 (before the
  stage load became the capacitance up to the threshold), gave 68%, 62% and 88% within (worst 2.83,
  3.57 and 3.26 times the bound), and its DC check then missed at the nominal rail instead.
- Two findings for students:
  - With CX on the local ground, a VGND bump raises VX much as a KAPWR dip of the same size does. At
    tt, 100 mV 100 ps wide from the edge, the bump gives 36.8 mV and the dip 37.9 mV.
  - At ss the paper's 100 ps dip ends before the slowed window closes, so dVX flattens with amplitude.
    From Vnoise 300 to 400 mV it adds 9.5 mV at ss (62.3 to 71.8 mV), against 32.2 mV at tt (112.9 to
    145.1 mV).

## Where things go

- `build/`: everything a run writes. `liberty/` and `waveforms/`: the published Liberty and side files
  (arcs that passed every gate); `staging/`: the candidates the gates read (every arc); `kit/`: the kit
  gate's error histograms (PNG); `unseen/`, `playback/`, `timed_path/`: the checks' own runs; `runs/`:
  one folder per sweep unit (decks, logs, `result.json`); `report.md`, `summary.json`. Not committed.
- `benchmarks/`: `sweep_cost.py`, which measures what a sweep costs against one ngspice process per
  point, and the other measuring scripts its README lists (`layout_stress.py`: the SA and SB of each
  roster transistor beside the kit CDL's).
- `libs/`: the committed Liberty samples: one per roster cell at tt from its plain netlist, and one from
  its extracted netlist where any arc passed every gate (see its README).
- `build/study/`: what `usable-droop monitor` writes (`runs/` one folder per monitor run, `chains/`
  one per method-(c) run, `sta/` the OpenSTA runs, the CSV tables, figures and report), with the same
  folder rules, lock, `INCOMPLETE` record, progress lines and exit codes as `run`. Not committed.
- `reports/`: short committed reports of runs named in this README (`roster-tt.md`, `sasb-tt.md`, `study-full.md`, `history-effect.md`).
- `tests/cases/`: test inputs the project writes itself; `tests/fixtures/`: files taken from
  elsewhere; `tests/faults/`: patches that plant a deliberate bug in a copy of the project.
- `src/usable_droop/project.toml`: the project's limits (the specification's, checked against it by
  the tests), corners, the corners built, and sweep settings.

## Modules, in the order the data flows

kit -> functions, arcs -> netlists -> decks -> runs -> raw -> measurement -> sweep -> tables -> writers
(Liberty, side file) -> checks -> study. `job.py` runs them in that order for the default job; `cli.py` is the
`usable-droop` command. "Present" means the module is in the tree; it does not mean that it passes.

| module | what it does | state |
|---|---|---|
| `kit.py` | finds sky130A under `$PDK_ROOT`; pairs tt, ff, ss with the kit's Liberty through its OpenLane configuration; reads the Liberty header and a cell's groups with liberty-parser (a parse error names the file and line); the model library's corner section as include lines, and its hash; the roster of the specification's cells | present |
| `functions.py` | Liberty function strings: parser, evaluator, truth tables; the side-input values that sensitise an arc, its `when` and `sdf_cond` | present |
| `arcs.py` | the arcs to characterise: each kit timing arc, once per sensitising assignment of the other inputs; the bench node each side input is tied to | present |
| `netlists.py` | a cell's transistor netlist: plain (from the kit's SPICE, as shipped) or extracted (from its layout with Magic, on a copy, each transistor with the SA and SB that `layout.py` measures) | present |
| `layout.py` | a cell's layout as the extraction reads it: each transistor's diffusion-length stress distances SA and SB, measured in the .mag at the devices Magic's .ext file names (BSIM4's definitions: the distance to the diffusion's edge through any neighbouring gate, an irregular edge averaged over the width by BSIM4's form) | present |
| `decks.py` | renders the SPICE deck templates (`templates/spice/`, named placeholders) per arc and point; each point's input and load changed with `alter`, each with its own step | present |
| `runs.py` | runs `ngspice -b`, one run folder each, and reads each run's CPU time and peak memory from the system (wait4) and its transient time from ngspice; a process pool that ends its workers' ngspice runs when stopped; progress lines; a missing or short raw file, or an error in the log, raises | present |
| `raw.py` | NumPy reader of ngspice's binary raw files, several plots in one file | present |
| `measurement.py` | delay and transition at the kit's thresholds, crossing times at the fixed fractions of the rail | present |
| `sweep.py` | an arc's slew x load grid (the kit's index points, refined) at several supply values, in units (one arc at one supply) that are resumed from their result files; the step chosen per point and checked against its output | present |
| `tables.py` | NLDM tables and their bilinear interpolation as OpenSTA does it | present |
| `writers/liberty.py` | NLDM Liberty per cell, corner and netlist kind | present |
| `writers/sidefile.py` | the waveform side file and its reader | present |
| `checks/limits.py` | OpenSTA at each written library's own largest slew and load: max slew and max capacitance must be MET | present |
| `leakage.py` | leakage power per state of the kit's leakage_power groups, from DC operating points (`templates/spice/leakage.sp`) | present |
| `checks/lint.py`, `checks/sta.py`, `checks/yosys.py` | the project's own Liberty lint (what OpenSTA accepts silently: a missing semicolon, an unknown attribute, a related_power_pin naming no pg_pin; and the project's own rules for power_down_function, `when` / `sdf_cond` and the pin limits); OpenSTA reading every library written, strictly; Yosys mapping a small design onto each library with no warning. Yosys maps by matching each cell's function (`extract`), not with `abc -liberty`: ABC refuses a library of fewer than three function classes ("Library with only 1 cell classes cannot be used"), which every one-cell library is | present |
| `checks/kit_compare.py` | the kit gate: median error of each table against the kit's, with a histogram | present |
| `checks/reference.py`, `checks/unseen.py` | independent reference runs; the unseen-point gate | present |
| `checks/playback.py` | stored waveforms played back as PWL sources into a transistor-level load (a receiver of the same cell and a capacitor) against the simulated output | present |
| `checks/timed_path.py` | three cells in a chain timed by OpenSTA with the written Liberty, against ngspice | present |
| `study/cases.py` | chain case files (JSON): schema, the list form, refusals naming the field | present |
| `study/stimulus.py` | PWL knots: the input ramp, the clock, trapezoidal dips and bumps | present |
| `study/cells.py` | the cells of the study's decks: netlist, port order, the arc a chain takes (side inputs from the function) | present |
| `study/monitor.py` | the monitor's deck (`templates/spice/monitor.sp`), its run and its measurement per clock cycle | present |
| `study/predictors/` | the predictors by name behind one call: `c` the direct transient (`templates/spice/chain_case.sp`; also H0's DC pair), `a` stepping through the side files (`stored.py`), `b` H0 from the same side files (`sensitivity.py`) | present (method (a)'s gate: see "Methods (a) and (b)" and UNMET.md) |
| `study/caseset.py`, `study/compare.py` | the fixed-seed case sets and their committed method-(c) delays; `usable-droop compare`: (a) and (b) against (c), (a)'s gate per corner, H0's DC check, histograms | present |
| `study/checks.py`, `study/sta_check.py` | the independent estimate of dVX; the quiet chains timed by OpenSTA (`templates/sta/study_chain.v` and the timed path's Tcl and SDC) against method (c) | present |
| `study/job.py`, `study/figures.py`, `study/report.py` | the study's job (`usable-droop monitor`), its figures, CSV tables and report; the paper's 1 GHz stimulus | present |
| `config.py` | reads `project.toml` | present |
| `unmet.py` | reads and writes UNMET.md strictly | present |
| `commands.py`, `folders.py` | what every command shares: the refusal, the exit codes, plain names, the worker count; the folder rules (own folders, lock, INCOMPLETE record, results replaced only when complete) | present |
| `job.py`, `cli.py` | the job (request checks and refusals, candidates, gates, what is published, the report) and the `usable-droop` command | present |

## Packages used

The specification names six Python packages; `pip install -e .` installs all six from PyPI, and the
project asks for no other:

- numpy: arrays, the raw-file reader, measurement, tables and their interpolation;
- liberty-parser: reading the kit's Liberty header and cells, and reading back what the project
  writes;
- matplotlib: the error histograms (PNG) of the kit gate, and the study's figures;
- pandas: the study's tables (`dvx.csv`, `dvx_check.csv`), written and read back with it;
- pytest: the tests and the gates;
- scipy: named by the specification; installed as a dependency, but no module in the tree imports it
  yet (the measurement needs only NumPy's linear interpolation and least squares so far).

The tools are not Python packages: ngspice 45, OpenSTA, Yosys and Magic must be on PATH already;
`.ci/run` checks for each and names any that is missing.

## Measured figures

From runs on this project's 8-core machine. The figures of 2026-12-18 come first; those of 2026-12-17
below them were made by the code of that day (each names its run), before the checks were sized to the
point and before every edge started from a settled state. The machine's speed drifted by about a third
over 2026-12-17, so that costs of that day are given in pairs run back to back.

- **Whole roster at ss and at the kit's lower ss supply, 2026-12-18** (`usable-droop run --corner ss
  --cells all --jobs 6`, commit 8589840 with ss added to project.toml [build], started 12:37, 3543 s on 6
  cores; its sweep units read back from the two earlier runs at ss of that day, which had stopped on a
  measure at a transient's last time point, now taken half a step before it (`decks.before_end`);
  `reports/roster-ss.md` holds every cell, arc, library and kind). Published, of 12 arcs each: ss plain 3
  (lpflow_clkinvkapwr_1, lpflow_clkinvkapwr_4, lpflow_isobufsrc_1 SLEEP->X), extracted 0;
  ss_100C_1v40 plain 2, extracted 0. Every one of the 43 arcs left out missed the kit gate (the notes on
  this machine: the combined models' nfet is too strong at ss against the kit's tables; the signed
  medians of the falling tables are negative); one of them, nor2_1 B->Y plain at ss, also missed the
  unseen-point gate (cell_fall, ratio 1.817 at slew 3.54 ns, load 0.00096 pF). Every other gate passed
  on every arc: unseen points elsewhere within the bound, the side file in each of its four supply
  intervals at most 0.717, playback stored crossings within 1.32% of the rail, timed paths within 3.4%.
  H0 between 1.6 and 1.4 V, the project's tables against the kit's two files (48 rows: 12 arcs, 2 kinds,
  2 delay tables): project / kit median 0.786, from 0.554 to 1.040. UNMET.md lists every arc left out.
- **Whole roster at ff and at the kit's lower ff supplies, 2026-12-18** (`usable-droop run --corner ff
  --cells all --jobs 6`, the issue-9 code (commit 7a44d79 of its working branch), started 08:58, 7451 s,
  its last 80 minutes sharing the cores with a run at ss; `reports/roster-ff.md` holds every cell, arc,
  library and kind). Published, of 12 arcs each: ff plain 7, extracted 0; ff_n40C_1v76 plain 8,
  extracted 0; ff_n40C_1v65 plain 7, extracted 1; ff_n40C_1v56 plain 7, extracted 3. Every one of the 63
  arcs left out missed the kit gate alone (UNMET.md lists each); every other gate passed on every arc of
  every library: unseen points worst ratio 0.940, the side file in each of its four supply intervals at
  most 0.338, playback stored crossings within 1.66% of the rail, timed paths within 3.7%. H0 between
  1.95 V and each lower supply, the project's tables against the kit's two files (144 rows: 12 arcs, 2
  kinds, 2 delay tables, 3 supplies): project / kit median 1.072, from 0.843 to 1.435; the rows past
  1.25 are the SLEEP arcs of the isolation cells and nor2_1's rising edges, those at 1.76 V most.
- **The extracted netlists with the layout's SA/SB, 2026-12-18** (`usable-droop run --cells all --jobs 6`:
  its sweep at commit 445c603, started 07:45; its first pass stopped in the playback check on an ngspice
  "Timestep too small" (a knot of the input source a hair before the transient's end), mended in
  7b8c620, and the same command then read every sweep unit back and ran every check again, started
  08:17, 1765 s; `reports/roster-tt.md` and `reports/sasb-tt.md` hold its figures). Extracted arcs in the
  written library: 5 of 12 (lpflow_clkinvkapwr_1, lpflow_clkinvkapwr_4, lpflow_clkbufkapwr_2 and both
  arcs of lpflow_inputiso1p_1), where 2 passed before; lpflow_clkinvkapwr_1's extracted kit medians went
  from +13.07 / -9.78 / +11.11 / -7.40% to +4.50 / -4.59 / +4.57 / -4.02% (cell_rise / cell_fall /
  rise_transition / fall_transition, signed). The plain arcs are unchanged. Its measured SA and SB of
  lpflow_clkinvkapwr_1 (`python3 benchmarks/layout_stress.py`): the nfet 0.26 / 0.285 um, the two pfets
  0.26 / 0.70 and 0.68 / 0.28 um (each finger's far side reaches the diffusion's edge through the other
  finger), where the kit's CDL gives every device 0.265 / 0.265.
- **Whole roster at tt, 2026-12-18** (`usable-droop run --cells all --jobs 6`, commit 8d13439, started
  04:38, pinned to 6 of the 8 cores; `reports/roster-tt.md` holds its coverage, every kit median and
  unseen-point ratio beside those of 2026-12-17, and the side file per supply interval): 8 cells, 12 arcs,
  plain and extracted, refined grids, 5 supplies. Sweep: 120 units, 40,560 transients (two a point, one
  per input edge, each from the DC operating point), 1045 s wall, 5552 ngspice CPU s; each arc's probe
  48 units, 145 CPU s. Checks, ngspice CPU: unseen points 8093 s, playback 2551 s, timed path 76 s; they
  ended 1760 s after the sweep. Whole job 2806 s (46.8 min; the run of 2026-12-17, below, took 8727 s on
  7 workers). Scaled to 8 workers about 35 min: the issue's target of 15 min is missed (UNMET.md, with
  the measured reason). Coverage as on 2026-12-17: plain 10 of 12 arcs, extracted 2 of 12, the same arcs.
  Every published arc passed every gate: tables' unseen-point worst ratio 0.698 (nor2_1 plain B->Y
  cell_fall), side file worst ratio per supply interval 0.541 (1.7 to 1.8 V), 0.576 (1.6 to 1.7 V),
  0.538 (1.5 to 1.6 V), 0.586 (1.4 to 1.5 V), written input capacitance within 0.14% of the reference
  runs' charge, playback stored crossings within 1.27% of the rail, timed path within 1.96%. Kit medians
  moved most on the arcs whose edges depended on the hold before them: nor2_1 A->Y cell_rise 12.02% to
  10.97% (plain) and 18.09% to 20.16% (extracted), lpflow_isobufsrc_1 SLEEP->X cell_rise (extracted)
  12.64% to 13.81%; no arc changed between published and left out.
- **The history effect** (`python3 benchmarks/history_effect.py --jobs 2`, commit df88fe3, started
  2026-12-18 05:03; `reports/history-effect.md`, `.csv` and `.png`): each roster arc at tt, plain,
  nominal supply, at four grid points, the delay of each output edge after a hold of 0.25 to 30 ns
  against the same edge from the DC operating point. Largest where the input drives two pfets in series
  and the output rises: nor2_1 A->Y -3.77% (-1.74 ps) at 0.25 ns, -2.23% at 2 ns, -1.13% at 30 ns;
  lpflow_isobufsrc_1 SLEEP->X -3.81% at 0.25 ns, -1.13% at 30 ns; lpflow_inputiso1p_1 SLEEP->X -4.89%
  at 0.25 ns, -0.36% at 30 ns; lpflow_isobufsrckapwr_16 SLEEP->X -1.35% at 0.25 ns, -0.38% at 30 ns.
  The inverters and buffers stay within 0.25% once their output has settled. A hold of 30 ns does not
  settle these arcs: the sweep and the reference runs therefore start each edge from the operating
  point rather than from any hold.
- **The checks sized to the point, before the settled start** (the same command at commit b4e2b85,
  started 2026-12-18 03:54, the same 6 cores): sweep 1150 s wall, 5627 ngspice CPU s (one transient a
  point, fitted windows), probes 156 CPU s; checks' ngspice CPU: unseen points 3712 s (the side file at
  one supply), playback 4626 s (both edges in each run), timed path 87 s; whole job 2530 s. Every kit
  median within 0.47 points and every unseen ratio within 0.125 of the run of 2026-12-17 (the largest
  changes: nor2_1 extracted A->Y cell_rise 18.09% to 18.56%, whose fitted window changed the hold before
  its edge; lpflow_isobufsrckapwr_16 extracted SLEEP->X cell_rise unseen ratio 0.186 to 0.061).

- **Default job** (`usable-droop run --jobs 8`: lpflow_clkinvkapwr_1, tt, plain and extracted
  netlists, 13 x 13 refined grid, 5 supplies, every check): 117 s wall, output folder 6.9 MiB
  (7,193,330 bytes; raw files deleted once measured). The code before this change, run just before it
  on the same machine with the same command (the tree at commit 446a310): 254 s wall, 437 MiB
  (456,589,367 bytes, raw files kept). Sweep: 10 units, 1690 transients, no re-run, 25.9 s wall; ngspice
  CPU 115.5 s, 94.9% of it in the transient solve; peak memory of one ngspice run 24 MiB. The same
  command run again into the same folder read all 10 units back (0.8 s for the sweep) and ran the checks
  again. `build/report.md` holds every figure below and more.
- **Whole roster at tt** (`usable-droop run --cells all --jobs 7`, started 2026-12-17 16:50; its
  coverage, every kit median and every unseen-point ratio per cell, arc, table and netlist kind are in
  `reports/roster-tt.md`): 8 cells, 12 arcs, plain and extracted netlists, the refined grid of each
  cell, 5 supplies: 120 units, 29,089 transients (112 units re-ran points), sweep 1489 s wall on 7
  workers, 9746 ngspice CPU s, peak 99 MiB a process; the whole job 8727 s, about 80 minutes of it in the
  checks of lpflow_isobufsrckapwr_16 (the machine also ran the test suite on two of its cores for 21 of
  those minutes). Coverage, arcs in the written library out of the 12 the kit lists: plain 10, extracted
  2 (lpflow_clkinvkapwr_4 and lpflow_clkbufkapwr_2). Every arc left out missed the kit gate only: both
  arcs of lpflow_isobufsrckapwr_16 from the plain netlist (27.6 to 37.7%, faster than the kit) and ten
  extracted arcs on their rising edge, cell_rise or rise_transition (UNMET.md lists each with its
  figures and sign). On every arc of both kinds
  the other gates passed: unseen points worst ratio 0.701 (nor2_1 plain B->Y cell_fall), side file
  0.543 (nor2_1 plain B->Y, fall, fraction 0.3, at 1.75 V), input capacitance within 0.31%, playback
  stored crossings within 1.27% of the rail, timed path within 1.96%. The figures of
  lpflow_clkinvkapwr_1 in this run are the default job's below, to the digits given.
- **Benchmark** (`python3 benchmarks/sweep_cost.py --jobs 8 --sample 25`, the default sweep: plain,
  13 x 13 points, 5 supplies): one ngspice process per point with the `.lib` line and a fixed 1 ps step
  8.86 CPU s a point (125 sampled points; 1.8% of it in the transient solve; peak 77 to 80 MiB a
  process); one process per point with the sweep's deck 0.489 CPU s a point; the sweep 0.0606 CPU s a
  point (845 points, 5 processes), 146 times less than the first (the issue's target: 60), 94.2% of
  its CPU in the transient solve (target: 85%), peak 24 MiB a process.
- **Full library** (`python3 benchmarks/sweep_cost.py --library`, `--jobs 8` on the 8 cores): the
  four roster cells the sweep can drive today (lpflow_clkinvkapwr_1 and _4, lpflow_clkbufkapwr_2 and
  _8; one input each) at tt, ff and ss, plain and extracted, the refined grid, 5 supplies: 20,280
  table points (23,433 transients with re-runs) in 632 s wall, netlist extraction included; 4431 ngspice
  CPU s (0.22 s a point: the larger cells and ss cost four times the default sweep's point), 97.5% in
  the transient solve; peak 43 MiB a process. Scaled by table points to the whole roster (8 cells, 12
  arcs, 3 corners, 2 kinds: 60,840 points), 1895 s (32 min): a scaled figure, not a run, made before
  the sweep could drive the cells of two inputs. The roster's sweep at tt alone, since run whole (above),
  took 1489 s on 7 workers: the scaling undercounted what lpflow_isobufsrckapwr_16 costs a point.
- **The step** (`tests/test_step.py`, fixed sample of 20 points at tt and ss against a 0.1 ps
  reference; the test's own functions run from a script, 2026-12-17): worst delay error 0.093% (tt,
  1.8 V, slew 1.5 ns, load 0.0005 pF, output fall), worst transition error 0.049% (ss, 1.6 V, slew
  5 ns, load 0.0005 pF, output fall); limits 0.2% and 0.5%.
- **Kit gate**, median |error| against the kit's tables on the kit's 7 x 7 points, plain: cell_rise
  10.60%, cell_fall 15.87%, rise_transition 10.44%, fall_transition 12.37% (limit 25%); extracted
  (before its netlist carried SA/SB): cell_rise 13.07%, rise_transition 11.10% (limit 10%: missed, so
  the arc was left out), cell_fall 9.78%, fall_transition 7.39%. With the layout's SA/SB (the run of
  08:17 above, lpflow_clkinvkapwr_1 within the whole roster): 4.50%, 4.59%, 4.57%, 4.02%, and the arc
  passed every gate and is in the written library.
- **Unseen points** (144 points, one inside every interval of both refined axes, against reference runs
  at a 0.5 ps step measured by ngspice's own `meas`): worst ratio to the 5%-or-2-ps bound, plain 0.228
  (cell_rise), 0.369 (cell_fall), 0.222 (rise_transition), 0.223 (fall_transition); extracted 0.219,
  0.272, 0.220, 0.217; the written input capacitance is 0.02% from the reference runs' input charge; the
  written timing_sense matches every reference edge. Side file at 1.75 V (between the characterised 1.8
  and 1.7 V), 24 points, every fraction: worst ratio 0.452 (plain), 0.421 (extracted).
- **Timed path** (three cells, OpenSTA with the candidate Liberty against ngspice): plain +1.06% (input
  rise), +0.29% (input fall); extracted +0.24%, -0.08%; limit 10%.
- **Playback** (stored crossings against the cell driving a receiver of the same cell and a capacitor,
  the receiver modelled by its input capacitance before and after the delay threshold as the CCS
  receiver model does, `checks/playback.py`): worst 0.76 to 1.14% of the rail (plain), 0.76 to 0.99%
  (extracted) over the five supplies; limit 2%. The receiver's own output, driven by the stored
  waveform against driven by the cell, is reported and not gated: 2.1 to 6.6% of the rail (UNMET.md).
- OpenSTA and Yosys read every candidate and published library with no warning; the project's lint
  finds nothing.
- **CI**: `bash .ci/run` on a clean clone with an empty HOME and CI=true, pinned to 2 cores
  (`taskset -c 0,1`), 2026-12-17, commit ebf6752 (the default job, the sample of lpflow_isobufsrc_1
  and nor2_1, and the study's CI sample, all written afresh): 1089 tests passed in 1176 s, the whole run
  1189 s (limit 60 minutes); the machine ran nothing else during the last 15 minutes of it. Before the
  study, at commit 269c019: 838 tests in 1048 s, the run 1059 s.

The stored fractions of the rail are 0.1 to 0.9 in steps of 0.1 (`project.toml`). They hold the kit's
thresholds (delay 50%, slew 20% and 80%, read from its Liberty; `test_fractions_hold_kit_thresholds`
checks it at each corner), so that the Liberty tables are made from the same crossings as the side
file. Steps of 0.1 give the shape of the edge for playback as a PWL source; 0 and 100% are left out
because the output approaches its rail slowly and overshoots it first ("Facts about the kit and the tools on this machine", section "ngspice 45"),
so those crossings are not well defined.

Choices that differ from the wording of the issue "The spine: lpflow_clkinvkapwr_1 at tt, from the kit's netlist and layout through ngspice to a signed-off Liberty and waveform file", with their reason:
- Five supply values 0.1 V apart, not three 0.2 V apart: with three, the side file read at 1.7 V
  missed the unseen-point bound by up to 2.7 times (linear in supply) and reached 1.00 of it
  (quadratic in supply), at the largest slew and smallest load.
- The side file is interpolated quadratically in supply (three nearest supplies), bilinearly in slew
  and load as OpenSTA does.

Choices that differ from the wording of the issue "Runs at library scale: a step chosen per point,
resume after a stop, progress, one run per folder, clear refusals", with their reason:
- One model load per unit (one arc at one supply), not one per worker: with the section's lines in the
  deck a load takes 0.3 s, and everything outside the transient solve was 0.0035 CPU s a point of the
  default sweep (benchmark above), so that sharing loads across a worker's units would save under 6% of
  a unit's CPU and tie the resume units to the pool.
- `--jobs` above the cores is capped at them with a notice, not refused (the issue allows either).
- A job whose gates left an arc out still exits 0: the report's first line and `summary.json` name the
  arc and the gates it missed, and the tests hold every arc left out to a row of UNMET.md. Exit 1 is
  kept for a check that could not run, when nothing is published.
- A corner that is not built is refused with no option to run it anyway; `project.toml` [build] lists
  the corners built.
- The first step is measured on the spine's first window (2 x ramp + 0.2 ns + 40 ns/pF) / 1000 rather
  than on the point's output transition, which is not known before the run; the transition checks it
  after the run (README, "Runs and their cost").

