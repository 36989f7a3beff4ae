# Liberty samples

One Liberty file per roster cell from its plain netlist where any of its arcs passed every gate, and
one from its extracted netlist on the same terms, all at tt, as `usable-droop run --cells all --jobs 6`
published them into its `liberty/` folder (the run of 2026-12-18 that started at 08:17: its sweep at
commit 445c603, the first code whose extracted netlists carry the SA/SB measured from each layout, and
its checks rerun at 7b8c620, after the playback deck was mended; refined 13 x 13 grid, nominal supply).
reports/roster-tt.md holds its coverage, kit medians and unseen-point ratios beside those of the run at
8d13439 these files came from before; reports/sasb-tt.md sets the extracted kit medians with and without
SA/SB side by side.

Each file holds only the arcs that passed every gate; an arc left out stands on UNMET.md by name with
its measured error, and `tests/test_libs.py` checks that the two together are every arc the kit lists.
Every arc of the plain netlists passed except both arcs of lpflow_isobufsrckapwr_16 (kit median 26.5
to 37.7% against the specification's 25%). The job writes no file for a cell with no arc left (a library
cell with no arc leaves its paths unconstrained in OpenSTA), so that cell has no plain file here. From
the extracted netlists, lpflow_clkinvkapwr_1 and _4, lpflow_clkbufkapwr_2 and lpflow_inputiso1p_1 (both
arcs) passed; the other seven extracted arcs missed the kit gate's 10% (rise_transition of
lpflow_clkbufkapwr_8, lpflow_isobufsrc_1 and nor2_1, cell_rise of nor2_1 B->Y, and three tables of each
arc of lpflow_isobufsrckapwr_16), and their cells have no extracted file here.

## ff, ss and the kit's lower supplies

The files named `<cell>__ff__<kind>.lib`, `__ff_n40C_1v76__`, `__ff_n40C_1v65__`, `__ff_n40C_1v56__`,
`__ss__` and `__ss_100C_1v40__` come, on the same terms, from `usable-droop run --corner ff --cells all
--jobs 6` (started 2026-12-18T08:58, reports/roster-ff.md) and `usable-droop run --corner ss --cells all
--jobs 6` (started 2026-12-18T12:37, reports/roster-ss.md); UNMET.md lists every arc they left out.

## Rewritten on 2026-12-18 for the output limit

Every file here was rewritten once, on 2026-12-18, by the project's own writer from the file's own
content (read back with `writers.liberty.read_liberty_cells`, the same header and library name), when an
output's max_transition became the largest transition its own tables reach (before, the largest input
slew: OpenSTA then reported a load the file allows as a slew violation). The script that did it is not in
the tree; it compared each rewrite with the file line by line and refused any difference other than the
output max_transition lines and the header comment, and found none; 44 of the files changed. The files
carry no rise_capacitance, fall_capacitance or kit attributes (always_on, is_isolation_cell and the
others the writer now carries): those come from the runs and the kit when a job writes a file, and these
samples were written before (UNMET.md).
