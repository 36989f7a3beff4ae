# Liberty samples

One Liberty file per roster cell from its plain netlist where any of its arcs passed every gate, and
one from its extracted netlist on the same terms, all at tt, as `usable-droop run --cells all --jobs 6` published them into
its `liberty/` folder (the run of 2026-12-18 that started at 04:38, commit 8d13439; refined 13 x 13 grid,
nominal supply; reports/roster-tt.md holds its coverage, kit medians and unseen-point ratios, beside those
of the run of 2026-12-17 these files came from before).

Each file holds only the arcs that passed every gate; an arc left out stands on UNMET.md by name with
its measured error, and `tests/test_libs.py` checks that the two together are every arc the kit lists.
In this run every arc of the plain netlists passed except both arcs of lpflow_isobufsrckapwr_16 (kit
median 26.8 to 37.7% against the specification's 25%). The job writes no file for a cell with no arc
left (a library cell with no arc leaves its paths unconstrained in OpenSTA), so that cell has no plain
file here (the run of 2026-12-17 had written one holding its pins only) and stands on UNMET.md by its
two arcs. From the extracted netlists, lpflow_clkinvkapwr_4 and lpflow_clkbufkapwr_2 passed; the
other ten extracted arcs missed the kit gate's 10% on their rising edge (cell_rise or
rise_transition; lpflow_isobufsrckapwr_16 on fall_transition too), and their cells have no extracted
file here.
