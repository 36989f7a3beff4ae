# usable-droop

usable-droop characterises cells of the sky130A kit's `sky130_fd_sc_hd` library, starting with its
lpflow cells, with ngspice 45, and builds a supply-noise study on the results. It is a Python 3.11
package for a graduate course on timing models: students meet supply noise as something they can
trace back to a circuit, not as a single derate.

From the kit's own netlists and layouts it runs ngspice in batch on generated decks, reads the binary
raw files with NumPy and SciPy, and writes:

- NLDM Liberty, one file per cell, corner and netlist kind (plain, from the kit's SPICE netlist;
  extracted, from the kit's layout with Magic), with delay and transition tables, pg_pin groups
  (VPWR, VGND, KAPWR, VPB, VNB), related_power_pin, related_pin, timing_sense, timing_type and
  function strings;
- a waveform side file: the times at which the output crosses a fixed set of fractions of the rail,
  indexed by supply, input slew and output load (ECSM-style output waveforms).

Thresholds, slew derate, units and index grids come from the kit's Liberty header and cells; none is
typed in. The model corners tt, ff and ss are paired with the kit's Liberty as the kit's own OpenLane
configuration pairs them. The specification's checks compare the results with the kit's shipped
tables and with direct transistor-level runs, and have OpenSTA and Yosys read every library written;
the limits are the specification's, and a check that cannot run fails. Which checks are built yet is
shown in the module map below.

The study (not built yet) is the charge-sampling supply-noise monitor of "Power Supply Noise Monitor
for Signal Integrity Faults", with chain delay predicted from the stored waveforms, from the linear DC
sensitivity H0 of "Analysis of Power Supply Noise Induced Jitter of I/O Subsystems with Multiple Power
Domains", and by direct transient runs.

What is not built or not met stands in [UNMET.md](UNMET.md), the project's one list of unmet parts.

## On a fresh machine

Needs: Python 3.11, ngspice 45, OpenSTA (`sta`), Yosys and Magic on PATH, and the sky130A kit under
`$PDK_ROOT` (so that `$PDK_ROOT/sky130A` exists).

First, install and run the default job (`sky130_fd_sc_hd__lpflow_clkinvkapwr_1` at tt, both netlist
kinds, into `build/`):

```
python3 -m pip install -e . && usable-droop run
```

`usable-droop run --help` lists the options (cell, corner, netlist kind, `--jobs`, a window of the
grid, the number of supply values, the checks to run); the planted-fault tests use a small window.

Second, run the tests. `.ci/run` reads the command between the two markers below and runs exactly it.

<!-- test-command -->
```
python3 -m pytest -q
```
<!-- /test-command -->

`bash .ci/run` does what CI does: it installs what it uses, checks that ngspice 45, `sta`, `yosys`
and `magic` are on PATH and that `$PDK_ROOT/sky130A` exists, runs the test command above, and prints
UNMET.md at the end, after a pass or a failure. It counts a run of no tests as a failure. The
configuration test reads the specification from `../shared/specification/` (the `shared/` folder
beside the repository) and fails when that folder is absent.

## Where things go

- `build/`: everything a run writes (Liberty files, the side file, error histograms as PNG, reports,
  run folders with decks, raw files and logs). It is not committed.
- `libs/`: one small committed Liberty sample per netlist kind.
- `tests/cases/`: test inputs the project writes itself; `tests/fixtures/`: files taken from
  elsewhere; `tests/faults/`: patches that plant a deliberate bug in a copy of the project.
- `src/usable_droop/project.toml`: the project's limits (the specification's, checked against it by
  the tests), corners and sweep settings.

## Modules, in the order the data flows

kit -> netlists -> decks -> runs -> raw -> measurement -> sweep -> tables -> writers (Liberty, side
file) -> checks -> study. `job.py` runs them in that order for the default job; `cli.py` is the
`usable-droop` command. "Present" means the module is in the tree; it does not mean that it passes.

| module | what it does | state |
|---|---|---|
| `kit.py` | finds sky130A under `$PDK_ROOT`; pairs tt, ff, ss with the kit's Liberty through its OpenLane configuration; reads the Liberty header and a cell's groups with liberty-parser; the roster of the specification's cells | present |
| `netlists.py` | a cell's transistor netlist: plain (from the kit's SPICE) or extracted (from its layout with Magic, on a copy) | present |
| `decks.py` | renders the SPICE deck templates (`templates/spice/`, named placeholders) per arc and point | present |
| `runs.py` | runs `ngspice -b`, one run folder each, in a process pool; a missing or short raw file, or an error in the log, raises | present |
| `raw.py` | NumPy reader of ngspice's binary raw files, several plots in one file | present |
| `measurement.py` | delay and transition at the kit's thresholds, crossing times at the fixed fractions of the rail | present |
| `sweep.py` | an arc's slew x load grid (the kit's index points, refined) at several supply values | present |
| `tables.py` | NLDM tables and their bilinear interpolation as OpenSTA does it | present |
| `writers/liberty.py` | NLDM Liberty per cell, corner and netlist kind | present |
| `writers/sidefile.py` | the waveform side file and its reader | present |
| `checks/lint.py`, `checks/sta.py`, `checks/yosys.py` | the project's own Liberty lint (what OpenSTA accepts silently: a missing semicolon, an unknown attribute, a related_power_pin naming no pg_pin); OpenSTA reading every library written, strictly; Yosys mapping a small design onto each library with no warning. Yosys maps by matching each cell's function (`extract`), not with `abc -liberty`: ABC refuses a library of fewer than three function classes ("Library with only 1 cell classes cannot be used"), which every one-cell library is | present |
| `checks/kit_compare.py` | the kit gate: median error of each table against the kit's, with a histogram | present |
| `checks/reference.py`, `checks/unseen.py` | independent reference runs; the unseen-point gate | present |
| `checks/playback.py` | stored waveforms played back as PWL sources into a transistor-level load (a receiver of the same cell and a capacitor) against the simulated output | present |
| `checks/timed_path.py` | three cells in a chain timed by OpenSTA with the written Liberty, against ngspice | present |
| study | the supply-noise monitor, methods (a), (b), (c), H0 | not built (see UNMET.md) |
| `config.py` | reads `project.toml` | present |
| `unmet.py` | reads and writes UNMET.md strictly | present |
| `job.py`, `cli.py` | the default job and the `usable-droop` command | present |

## Packages used

The specification names six Python packages; `pip install -e .` installs all six from PyPI, and the
project asks for no other:

- numpy: arrays, the raw-file reader, measurement, tables and their interpolation;
- liberty-parser: reading the kit's Liberty header and cells, and reading back what the project
  writes;
- matplotlib: the error histograms (PNG) of the kit gate;
- pytest: the tests and the gates;
- scipy, pandas: named by the specification; installed as dependencies, but no module in the tree
  imports either yet (the measurement needs only NumPy's linear interpolation so far).

The tools are not Python packages: ngspice 45, OpenSTA, Yosys and Magic must be on PATH already;
`.ci/run` checks for each and names any that is missing.

## Measured figures

From one run of the default job on this project's machine, 2026-12-17, on 6 of its cores:
`usable-droop run --jobs 6` (lpflow_clkinvkapwr_1, tt, plain and extracted netlists). The report it
writes, `build/report.md`, holds every figure below and more.

- Sweep: 1690 transients (13 x 13 refined grid x 5 supplies x 2 netlist kinds, both edges in each
  transient) in 77.3 s wall on 6 workers, 21.9 transients a second; the whole job with every check
  200 s.
- Kit gate, median |error| against the kit's tables on the kit's 7 x 7 points, plain: cell_rise 10.6%,
  cell_fall 15.9%, rise_transition 10.4%, fall_transition 12.4% (limit 25%); extracted: cell_rise
  13.1%, rise_transition 11.1% (limit 10%: missed, so the A->Y arc is left out of the extracted
  library, see UNMET.md), cell_fall 9.8%, fall_transition 7.3%.
- Unseen points (144 points, one inside every interval of both refined axes, against reference runs
  at a 0.5 ps step measured by ngspice's own `meas`), plain tables: worst ratio to the 5%-or-2-ps bound
  0.23 (cell_rise), 0.36 (cell_fall), 0.22 (rise_transition), 0.23 (fall_transition); the written
  input capacitance is 0.01% from the reference runs' input charge; the written timing_sense matches
  every reference edge. Side file at 1.75 V (between the characterised 1.8 and 1.7 V), 24 points, every
  fraction: worst ratio 0.44 (plain), 0.41 (extracted).
- Timed path (three cells, OpenSTA with the plain Liberty against ngspice): +1.06% (input rise),
  +0.30% (input fall); limit 10%. Not run on the extracted library, which holds no arc.
- Playback (stored crossings against the cell driving a receiver of the same cell and a capacitor,
  the receiver modelled by its input capacitance before and after the delay threshold as the CCS
  receiver model does, `checks/playback.py`): worst 0.76 to 1.15% of the rail (plain), 0.76 to 0.99%
  (extracted) over the five supplies; limit 2%. The receiver's own output, driven by the stored
  waveform against driven by the cell, is reported and not gated: 2.1 to 6.6% of the rail (UNMET.md).
- OpenSTA and Yosys read both libraries with no warning; the project's lint finds nothing.
- CI: `bash .ci/run` on a clean clone with an empty HOME and CI=true, pinned to 2 cores
  (`taskset -c 0,1`), 2026-12-17: 629 tests passed in 934 s, the whole run 945 s. The default job
  (tests/test_job.py) and the planted faults (tests/test_faults.py) take most of it.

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
