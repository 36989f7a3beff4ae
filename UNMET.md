# Unmet

This is the project's one list of the parts of the specification that are not built yet, that were
not run, or that were run and measured outside the specification's limit (a miss, with its measured
figure). The test suite parses this table; `.ci/run` prints this file at the end of every run, after
a pass or a failure. A row leaves the list only when its part is built and passes.

| item | kind | measured | the specification's limit | run | reason |
|---|---|---|---|---|---|
| next term: sinusoidal supply sweeps against the sinc jitter transfer function | not built | not measured | none stated | no run | the specification puts it in the next term |
| next term: period jitter with KAPWR and VPWR treated as separate domains | not built | not measured | none stated | no run | the specification puts it in the next term |
| next term: lab handouts generated from the same runs | not built | not measured | none stated | no run | the specification puts it in the next term |
| SPEF files read by OpenSTA with no error or warning | not built | not measured | OpenSTA reads every SPEF file written with no error or warning | no run | the project writes no SPEF file, so the specification's CI check of SPEF has nothing to read |
| SDF files read by OpenSTA with no error or warning | not built | not measured | OpenSTA reads every SDF file written with no error or warning | no run | the project writes no SDF file, so the specification's CI check of SDF has nothing to read |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 A->X arc, extracted netlist, tt | miss | kit median of \|error\|: cell_rise 5.31% (signed -5.31%), cell_fall 1.76% (signed -1.76%), rise_transition 11.16% (signed -11.16%) MISS, fall_transition 6.05% (signed -6.05%); every other gate run on the arc passed (unseen points worst ratio 0.218, playback stored crossings worst 0.31% of the rail, timed path -1.65%, -0.02%) | kit median at most 10% (extracted) | usable-droop run --cells all --jobs 6 (whole roster, tt, plain and extracted, refined 13x13 grid, 5 supplies; extracted netlists with SA/SB; commit 445c603, its checks rerun at 7b8c620, started 2026-12-18T08:17; reports/roster-tt.md and reports/sasb-tt.md) | left out of the published Liberty and side file: the extracted netlist, with the layout's SA/SB, is faster than the kit's tables on its rising transition (signed median negative); the SA/SB of the layout moved it by 0.6 points only (reports/sasb-tt.md), so the rest is the cell's load or the model release, not measured further |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 A->X arc, extracted netlist, tt | miss | kit median of \|error\|: cell_rise 4.89% (signed +4.89%), cell_fall 4.51% (signed +4.51%), rise_transition 10.49% (signed +10.49%) MISS, fall_transition 2.12% (signed +2.12%); every other gate run on the arc passed (unseen points worst ratio 0.187, playback stored crossings worst 0.68% of the rail, timed path -0.32%, +0.16%) | kit median at most 10% (extracted) | usable-droop run --cells all --jobs 6 (whole roster, tt, plain and extracted, refined 13x13 grid, 5 supplies; extracted netlists with SA/SB; commit 445c603, its checks rerun at 7b8c620, started 2026-12-18T08:17; reports/roster-tt.md and reports/sasb-tt.md) | left out of the published Liberty and side file: with the layout's SA/SB the rising output is still slower than the kit's tables (signed medians positive), by less than without them (reports/sasb-tt.md); what is left follows the process corner and the model release (the notes on this machine), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 SLEEP->X arc, extracted netlist, tt | miss | kit median of \|error\|: cell_rise 5.30% (signed +5.30%), cell_fall 4.83% (signed +4.83%), rise_transition 10.06% (signed +10.06%) MISS, fall_transition 3.40% (signed +3.40%); every other gate run on the arc passed (unseen points worst ratio 0.489, playback stored crossings worst 0.68% of the rail, timed path -0.72%, +1.58%) | kit median at most 10% (extracted) | usable-droop run --cells all --jobs 6 (whole roster, tt, plain and extracted, refined 13x13 grid, 5 supplies; extracted netlists with SA/SB; commit 445c603, its checks rerun at 7b8c620, started 2026-12-18T08:17; reports/roster-tt.md and reports/sasb-tt.md) | left out of the published Liberty and side file: with the layout's SA/SB the rising output is still slower than the kit's tables (signed medians positive), by less than without them (reports/sasb-tt.md); what is left follows the process corner and the model release (the notes on this machine), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 A->X arc, plain netlist, tt | miss | kit median of \|error\|: cell_rise 28.45% (signed -28.45%) MISS, cell_fall 14.45% (signed -14.45%), rise_transition 37.70% (signed -37.70%) MISS, fall_transition 34.81% (signed -34.81%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.107, playback stored crossings worst 0.28% of the rail, timed path -0.83%, -0.24%) | kit median at most 25% (plain) | usable-droop run --cells all --jobs 6 (whole roster, tt, plain and extracted, refined 13x13 grid, 5 supplies; extracted netlists with SA/SB; commit 445c603, its checks rerun at 7b8c620, started 2026-12-18T08:17; reports/roster-tt.md and reports/sasb-tt.md) | left out of the published Liberty and side file: the plain netlist is faster than the kit's tables (signed medians negative on every missed table): it has none of the cell's wiring capacitance, which for this 16x cell is large; the extracted netlist comes closer but still misses |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 SLEEP->X arc, plain netlist, tt | miss | kit median of \|error\|: cell_rise 26.79% (signed -26.79%) MISS, cell_fall 26.45% (signed -26.45%) MISS, rise_transition 37.64% (signed -37.64%) MISS, fall_transition 35.30% (signed -35.30%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.150, playback stored crossings worst 0.41% of the rail, timed path -0.15%, +0.54%) | kit median at most 25% (plain) | usable-droop run --cells all --jobs 6 (whole roster, tt, plain and extracted, refined 13x13 grid, 5 supplies; extracted netlists with SA/SB; commit 445c603, its checks rerun at 7b8c620, started 2026-12-18T08:17; reports/roster-tt.md and reports/sasb-tt.md) | left out of the published Liberty and side file: the plain netlist is faster than the kit's tables (signed medians negative on every missed table): it has none of the cell's wiring capacitance, which for this 16x cell is large; the extracted netlist comes closer but still misses |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 A->X arc, extracted netlist, tt | miss | kit median of \|error\|: cell_rise 10.48% (signed -10.48%) MISS, cell_fall 1.87% (signed -1.13%), rise_transition 21.51% (signed -21.51%) MISS, fall_transition 18.05% (signed -18.05%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.094, playback stored crossings worst 0.21% of the rail, timed path -0.71%, -0.23%) | kit median at most 10% (extracted) | usable-droop run --cells all --jobs 6 (whole roster, tt, plain and extracted, refined 13x13 grid, 5 supplies; extracted netlists with SA/SB; commit 445c603, its checks rerun at 7b8c620, started 2026-12-18T08:17; reports/roster-tt.md and reports/sasb-tt.md) | left out of the published Liberty and side file: the extracted netlist, with the layout's SA/SB, is faster than the kit's tables (signed medians negative): its wiring is only partly in Magic's capacitances and it has no interconnect resistance; not measured further |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 SLEEP->X arc, extracted netlist, tt | miss | kit median of \|error\|: cell_rise 14.32% (signed -14.32%) MISS, cell_fall 9.33% (signed -9.33%), rise_transition 21.44% (signed -21.44%) MISS, fall_transition 18.81% (signed -18.81%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.125, playback stored crossings worst 0.36% of the rail, timed path -0.21%, +0.87%) | kit median at most 10% (extracted) | usable-droop run --cells all --jobs 6 (whole roster, tt, plain and extracted, refined 13x13 grid, 5 supplies; extracted netlists with SA/SB; commit 445c603, its checks rerun at 7b8c620, started 2026-12-18T08:17; reports/roster-tt.md and reports/sasb-tt.md) | left out of the published Liberty and side file: the extracted netlist, with the layout's SA/SB, is faster than the kit's tables (signed medians negative): its wiring is only partly in Magic's capacitances and it has no interconnect resistance; not measured further |
| sky130_fd_sc_hd__nor2_1 A->Y arc, extracted netlist, tt | miss | kit median of \|error\|: cell_rise 8.20% (signed +8.20%), cell_fall 4.39% (signed +4.39%), rise_transition 13.84% (signed +13.84%) MISS, fall_transition 2.70% (signed +2.70%); every other gate run on the arc passed (unseen points worst ratio 0.485, playback stored crossings worst 0.74% of the rail, timed path -0.63%, +1.61%) | kit median at most 10% (extracted) | usable-droop run --cells all --jobs 6 (whole roster, tt, plain and extracted, refined 13x13 grid, 5 supplies; extracted netlists with SA/SB; commit 445c603, its checks rerun at 7b8c620, started 2026-12-18T08:17; reports/roster-tt.md and reports/sasb-tt.md) | left out of the published Liberty and side file: with the layout's SA/SB the rising output is still slower than the kit's tables (signed medians positive), by less than without them (reports/sasb-tt.md); what is left follows the process corner and the model release (the notes on this machine), which no extraction change removes |
| sky130_fd_sc_hd__nor2_1 B->Y arc, extracted netlist, tt | miss | kit median of \|error\|: cell_rise 10.73% (signed +10.73%) MISS, cell_fall 4.44% (signed +4.44%), rise_transition 13.53% (signed +13.53%) MISS, fall_transition 3.32% (signed +3.32%); every other gate run on the arc passed (unseen points worst ratio 0.493, playback stored crossings worst 1.07% of the rail, timed path +0.22%, +1.30%) | kit median at most 10% (extracted) | usable-droop run --cells all --jobs 6 (whole roster, tt, plain and extracted, refined 13x13 grid, 5 supplies; extracted netlists with SA/SB; commit 445c603, its checks rerun at 7b8c620, started 2026-12-18T08:17; reports/roster-tt.md and reports/sasb-tt.md) | left out of the published Liberty and side file: with the layout's SA/SB the rising output is still slower than the kit's tables (signed medians positive), by less than without them (reports/sasb-tt.md); what is left follows the process corner and the model release (the notes on this machine), which no extraction change removes |
| playback receiver-output figure of the roster cells at tt (plain and extracted) | miss | worst over the five supplies, per cell and netlist: lpflow_clkinvkapwr_1 plain 7.26%; lpflow_clkinvkapwr_1 extracted 4.93%; lpflow_clkinvkapwr_4 plain 7.48%; lpflow_clkinvkapwr_4 extracted 4.90%; lpflow_clkbufkapwr_2 plain 15.55%; lpflow_clkbufkapwr_2 extracted 15.94%; lpflow_clkbufkapwr_8 plain 25.17%; lpflow_clkbufkapwr_8 extracted 20.08%; lpflow_isobufsrc_1 plain 20.78%; lpflow_isobufsrc_1 extracted 17.55%; lpflow_inputiso1p_1 plain 17.14%; lpflow_inputiso1p_1 extracted 13.17%; lpflow_isobufsrckapwr_16 plain 13.96%; lpflow_isobufsrckapwr_16 extracted 11.40%; nor2_1 plain 6.45%; nor2_1 extracted 4.25% | 2% of the rail (the playback bound, applied here to the receiver's own output; the specification's sentence judges the stored crossings) | usable-droop run --cells all --jobs 6 (whole roster, tt, plain and extracted, refined 13x13 grid, 5 supplies; commit 8d13439, started 2026-12-18T04:38; reports/roster-tt.md) | reported, not gated: the receiver (the same cell) driven by the stored waveform as a PWL source, against the receiver driven by the cell, compared at the receiver output's crossings; the receiver magnifies the small differences at its input, most for the buffers (two stages). The gated figure (the stored crossings against the simulated output, each judged edge from the DC operating point) is within 2% everywhere: worst 1.27% of the rail |
| independent estimate of dVX (the delay line's delay change by method c on the line alone, times CX's charging rate) against the monitor's dVX, full sweep at tt, ff and ss | miss | points outside a factor of 2 or of the wrong sign, of those judged (\|dVX\| of 5 mV or more; dVX read at the end of the sampling window): tt 20 of 83, ff 13 of 75, ss 15 of 112. Bump-only runs (start 0, 100 ps) at every amplitude: estimate/measured 0.410 to 0.458 (tt), 0.370 to 0.390 (ff), 0.181 to 0.265 (ss). Dip+bump runs: tt.both.s+100 at 150 and 200 mV, every width (2.253, 2.442: the noise arrives as the window closes); tt.both.s-50.w25.a200 (0.336), tt.both.s+0.w25.a75 to .a200 (-0.083 to -0.490), tt.both.s+0.w50.a25 (0.497); ff.both.s-50.w25.a200 (0.336), ff.both.s+0.w25.a25 to .a200 (0.395 to 0.418); ss.both.s-50.w25.a150 and .a200 (0.403, 0.410), ss.both.s-50.w100.a75 and .a100 (-0.344, -0.513), ss.both.s+0.w50.a50 to .a150 (0.005 to -0.143), ss.both.s+50.w25.a200 (0.476). Every other judged point is within the factor: dip+bump 0.502 to 1.395, dip only 0.97 to 1.03 | none of the specification's own; the issue's check fails on a factor of 2 or a wrong sign | usable-droop monitor --out /work/runs/study-full --jobs 6 (the full study: 5 starts x 4 widths x 6 amplitudes and the dip-only and bump-only runs at tt, ff and ss; started 2026-12-17T21:31:21; its dvx_check.csv; reports/study-full.md) | listed, not gating CI (the CI sample, the paper's dip+bump setting at tt and ss, passes: tests/test_study_job.py). Bump: the chain case's input is referenced to the global ground (the chain convention), while in the monitor the NOR's output, which drives the line, has its low level on the bumped VGND; with the line's input source referenced to VGND instead (a copy of the line's deck with VIN's reference node changed from 0 to vgnd by sed, run in ngspice; tt, 100 mV bump) the line's output moved 8.0 ps against 3.9 ps by the chain convention, and the monitor's window from the NOR's output moved 7.6 ps. Narrow, early or late dips: dVX of 5 to 9 mV at the window's end with a line delay change that does not match it, from noise that ends before the line switches (VY recharged through MP1 before the edge), that falls on the NOR only, or that arrives as MP2 opens (the estimate's constant rate then overstates the charge); not measured further. The point-by-point figures of this row were read from the run's dvx_check.csv |
| quiet chain tt.isobufsrckapwr16 (lpflow_clkbufkapwr_2 then lpflow_isobufsrckapwr_16) not timed by OpenSTA | not run | method (c) gives its delay (0.2878 ns, rise to rise); OpenSTA has no arc to time | 10% over whole timed paths | usable-droop monitor --sample ci (tests/test_study_job.py), and the full study of 2026-12-17T21:31:21 | the project has no tt Liberty of lpflow_isobufsrckapwr_16 from its plain netlist (libs/): both its arcs missed the kit gate (rows above), and a cell with no arc left is not written; the case stays in tests/cases/study/quiet_chains.json and is timed when the cell's arcs pass |
| a corner in minutes: the whole roster at tt, plain and extracted, every gate, within 15 minutes on 8 workers (the issue "A corner in minutes") | miss | 2806 s (46.8 min) wall on 6 workers, scaled to 8 workers about 35 min (2806 x 6 / 8 s; by CPU alone 16,417 ngspice CPU s / 8 = 34 min); sweep 1045 s wall, 5552 ngspice CPU s, probes 145 CPU s; checks ngspice CPU: unseen points 8093 s, playback 2551 s, timed path 76 s; the checks ended 1760 s after the sweep. The run of 2026-12-17 with the checks of that day took 8727 s on 7 workers (reports/roster-tt.md before this run) | 15 minutes on 8 workers: the issue's target, not a limit of the specification's | usable-droop run --cells all --jobs 6 (commit 8d13439, started 2026-12-18T04:38, cores 2 to 7 of 8; reports/roster-tt.md) | the path that ends last is lpflow_isobufsrckapwr_16: its sweep units (about 256 ngspice CPU s each for 169 points, a step costing about 0.2 ms) and then its unseen-point reference runs and playback. Measured in the run's decks, not changed yet: the reference pass keeps a window of at least the input ramp and 0.2 ns at 200 steps a probed transition, so that the x16 cell's fastest points (smallest loads, 14 ps edges) take 0.07 ps steps over 0.26 ns, about 3,600 steps an edge; the side file is now checked at a supply in each of the 4 supply intervals, where it was checked at 1.75 V only |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y arc, extracted netlist, ff | miss | kit median of \|error\|: cell_rise 9.10% (signed +9.10%), cell_fall 3.60% (signed -0.64%), rise_transition 13.66% (signed +13.66%) MISS, fall_transition 3.59% (signed -3.59%); every other gate run on the arc passed (unseen points worst ratio 0.359, playback stored crossings worst 0.80% of the rail, timed path +1.52%, +0.97%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty and side file: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y arc, extracted netlist, ff_n40C_1v76 | miss | kit median of \|error\|: cell_rise 10.02% (signed +10.02%) MISS, cell_fall 3.02% (signed +0.51%), rise_transition 13.66% (signed +13.66%) MISS, fall_transition 3.33% (signed -3.33%); every other gate run on the arc passed (unseen points worst ratio 0.294, timed path +0.58%, +0.46%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y arc, extracted netlist, ff_n40C_1v65 | miss | kit median of \|error\|: cell_rise 10.89% (signed +10.89%) MISS, cell_fall 2.53% (signed +1.16%), rise_transition 14.31% (signed +14.31%) MISS, fall_transition 2.59% (signed -2.56%); every other gate run on the arc passed (unseen points worst ratio 0.260, timed path -0.03%, +0.03%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y arc, extracted netlist, ff_n40C_1v56 | miss | kit median of \|error\|: cell_rise 10.54% (signed +10.54%) MISS, cell_fall 1.78% (signed +1.49%), rise_transition 14.52% (signed +14.52%) MISS, fall_transition 1.97% (signed -1.96%); every other gate run on the arc passed (unseen points worst ratio 0.256, timed path -0.57%, -0.45%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 A->Y arc, extracted netlist, ff | miss | kit median of \|error\|: cell_rise 5.70% (signed +3.62%), cell_fall 6.89% (signed -3.80%), rise_transition 13.20% (signed +13.20%) MISS, fall_transition 6.64% (signed -6.64%); every other gate run on the arc passed (unseen points worst ratio 0.802, playback stored crossings worst 1.25% of the rail, timed path +3.66%, +2.40%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty and side file: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 A->Y arc, extracted netlist, ff_n40C_1v76 | miss | kit median of \|error\|: cell_rise 4.35% (signed +2.80%), cell_fall 5.92% (signed -1.69%), rise_transition 11.12% (signed +11.12%) MISS, fall_transition 6.37% (signed -6.37%); every other gate run on the arc passed (unseen points worst ratio 0.594, timed path +2.46%, +1.85%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 A->Y arc, extracted netlist, ff_n40C_1v65 | miss | kit median of \|error\|: cell_rise 2.54% (signed +2.54%), cell_fall 5.09% (signed -0.42%), rise_transition 10.04% (signed +10.04%) MISS, fall_transition 6.06% (signed -5.95%); every other gate run on the arc passed (unseen points worst ratio 0.482, timed path +1.83%, +1.28%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A->X arc, extracted netlist, ff | miss | kit median of \|error\|: cell_rise 14.33% (signed +14.33%) MISS, cell_fall 5.88% (signed +5.88%), rise_transition 12.51% (signed +12.51%) MISS, fall_transition 4.22% (signed +0.68%); every other gate run on the arc passed (unseen points worst ratio 0.210, playback stored crossings worst 0.53% of the rail, timed path -1.15%, +0.86%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty and side file: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A->X arc, extracted netlist, ff_n40C_1v76 | miss | kit median of \|error\|: cell_rise 12.11% (signed +12.11%) MISS, cell_fall 7.01% (signed +7.01%), rise_transition 11.30% (signed +11.30%) MISS, fall_transition 3.28% (signed +1.43%); every other gate run on the arc passed (unseen points worst ratio 0.181, timed path -1.38%, +0.59%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A->X arc, extracted netlist, ff_n40C_1v65 | miss | kit median of \|error\|: cell_rise 10.71% (signed +10.71%) MISS, cell_fall 7.11% (signed +7.11%), rise_transition 11.08% (signed +11.08%) MISS, fall_transition 2.37% (signed +2.07%); every other gate run on the arc passed (unseen points worst ratio 0.157, timed path -1.53%, +0.41%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A->X arc, extracted netlist, ff_n40C_1v56 | miss | kit median of \|error\|: cell_rise 10.10% (signed +10.10%) MISS, cell_fall 7.06% (signed +7.06%), rise_transition 11.19% (signed +11.19%) MISS, fall_transition 2.16% (signed +2.16%); every other gate run on the arc passed (unseen points worst ratio 0.179, timed path -1.70%, +0.25%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 A->X arc, extracted netlist, ff | miss | kit median of \|error\|: cell_rise 3.66% (signed +3.66%), cell_fall 6.79% (signed +4.40%), rise_transition 2.11% (signed +2.11%), fall_transition 12.31% (signed +1.67%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.216, playback stored crossings worst 0.35% of the rail, timed path -1.53%, +0.22%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty and side file: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 A->X arc, extracted netlist, ff_n40C_1v76 | miss | kit median of \|error\|: cell_rise 1.53% (signed +1.07%), cell_fall 6.63% (signed +5.32%), rise_transition 0.68% (signed +0.68%), fall_transition 10.73% (signed +1.53%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.226, timed path -1.63%, +0.01%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 A->X arc, plain netlist, ff | miss | kit median of \|error\|: cell_rise 21.13% (signed +10.04%), cell_fall 3.56% (signed -3.55%), rise_transition 26.56% (signed +26.56%) MISS, fall_transition 14.33% (signed -14.33%); every other gate run on the arc passed (unseen points worst ratio 0.496, playback stored crossings worst 1.17% of the rail, timed path +0.45%, +0.34%) | kit median 25% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty and side file: it missed the kit gate only (kit median); every other gate run on the arc passed. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ff the notes on this machine measured the combined models' pfet too weak against the kit's tables, which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 A->X arc, extracted netlist, ff | miss | kit median of \|error\|: cell_rise 26.44% (signed +26.44%) MISS, cell_fall 12.36% (signed +12.36%) MISS, rise_transition 29.65% (signed +29.65%) MISS, fall_transition 3.42% (signed +3.42%); every other gate run on the arc passed (unseen points worst ratio 0.291, playback stored crossings worst 0.79% of the rail, timed path +0.42%, +0.40%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty and side file: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 SLEEP->X arc, extracted netlist, ff | miss | kit median of \|error\|: cell_rise 19.27% (signed +19.27%) MISS, cell_fall 14.21% (signed +8.61%) MISS, rise_transition 28.89% (signed +28.89%) MISS, fall_transition 2.95% (signed +2.95%); every other gate run on the arc passed (unseen points worst ratio 0.606, playback stored crossings worst 0.84% of the rail, timed path +0.66%, +1.79%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty and side file: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 A->X arc, extracted netlist, ff_n40C_1v76 | miss | kit median of \|error\|: cell_rise 23.18% (signed +23.18%) MISS, cell_fall 14.13% (signed +14.13%) MISS, rise_transition 27.16% (signed +27.16%) MISS, fall_transition 5.24% (signed +5.24%); every other gate run on the arc passed (unseen points worst ratio 0.176, timed path +0.31%, +0.21%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 SLEEP->X arc, extracted netlist, ff_n40C_1v76 | miss | kit median of \|error\|: cell_rise 17.86% (signed +17.86%) MISS, cell_fall 14.86% (signed +12.52%) MISS, rise_transition 26.17% (signed +26.17%) MISS, fall_transition 4.93% (signed +4.93%); every other gate run on the arc passed (unseen points worst ratio 0.444, timed path +0.41%, +1.64%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 A->X arc, extracted netlist, ff_n40C_1v65 | miss | kit median of \|error\|: cell_rise 21.92% (signed +21.92%) MISS, cell_fall 14.92% (signed +14.92%) MISS, rise_transition 26.46% (signed +26.46%) MISS, fall_transition 7.20% (signed +7.20%); every other gate run on the arc passed (unseen points worst ratio 0.201, timed path +0.29%, +0.09%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 SLEEP->X arc, extracted netlist, ff_n40C_1v65 | miss | kit median of \|error\|: cell_rise 17.33% (signed +17.33%) MISS, cell_fall 15.53% (signed +14.76%) MISS, rise_transition 25.99% (signed +25.99%) MISS, fall_transition 5.54% (signed +5.54%); every other gate run on the arc passed (unseen points worst ratio 0.260, timed path +0.16%, +1.48%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 A->X arc, extracted netlist, ff_n40C_1v56 | miss | kit median of \|error\|: cell_rise 20.62% (signed +20.62%) MISS, cell_fall 15.37% (signed +15.37%) MISS, rise_transition 26.08% (signed +26.08%) MISS, fall_transition 9.76% (signed +9.76%); every other gate run on the arc passed (unseen points worst ratio 0.177, timed path +0.15%, -0.04%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 SLEEP->X arc, extracted netlist, ff_n40C_1v56 | miss | kit median of \|error\|: cell_rise 17.45% (signed +17.45%) MISS, cell_fall 16.31% (signed +16.31%) MISS, rise_transition 25.31% (signed +25.31%) MISS, fall_transition 5.05% (signed +5.05%); every other gate run on the arc passed (unseen points worst ratio 0.193, timed path -0.03%, +1.41%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 A->X arc, plain netlist, ff | miss | kit median of \|error\|: cell_rise 23.20% (signed +12.08%), cell_fall 3.24% (signed -2.86%), rise_transition 30.99% (signed +30.99%) MISS, fall_transition 11.75% (signed -11.75%); every other gate run on the arc passed (unseen points worst ratio 0.644, playback stored crossings worst 0.97% of the rail, timed path -0.26%, +0.89%) | kit median 25% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty and side file: it missed the kit gate only (kit median); every other gate run on the arc passed. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ff the notes on this machine measured the combined models' pfet too weak against the kit's tables, which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 SLEEP->X arc, plain netlist, ff | miss | kit median of \|error\|: cell_rise 22.86% (signed +15.83%), cell_fall 4.41% (signed -4.41%), rise_transition 30.59% (signed +30.59%) MISS, fall_transition 11.88% (signed -11.88%); every other gate run on the arc passed (unseen points worst ratio 0.617, playback stored crossings worst 0.58% of the rail, timed path -0.60%, +1.42%) | kit median 25% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty and side file: it missed the kit gate only (kit median); every other gate run on the arc passed. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ff the notes on this machine measured the combined models' pfet too weak against the kit's tables, which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 A->X arc, plain netlist, ff_n40C_1v76 | miss | kit median of \|error\|: cell_rise 17.31% (signed +5.53%), cell_fall 3.11% (signed -2.18%), rise_transition 27.56% (signed +27.56%) MISS, fall_transition 11.15% (signed -11.15%); every other gate run on the arc passed (unseen points worst ratio 0.329, timed path -0.54%, +0.74%) | kit median 25% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ff the notes on this machine measured the combined models' pfet too weak against the kit's tables, which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 SLEEP->X arc, plain netlist, ff_n40C_1v76 | miss | kit median of \|error\|: cell_rise 17.15% (signed +9.98%), cell_fall 3.40% (signed -3.40%), rise_transition 27.35% (signed +27.35%) MISS, fall_transition 11.36% (signed -11.36%); every other gate run on the arc passed (unseen points worst ratio 0.282, timed path -0.80%, +1.31%) | kit median 25% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ff the notes on this machine measured the combined models' pfet too weak against the kit's tables, which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 A->X arc, plain netlist, ff_n40C_1v65 | miss | kit median of \|error\|: cell_rise 15.60% (signed +5.05%), cell_fall 2.72% (signed -1.31%), rise_transition 26.08% (signed +26.08%) MISS, fall_transition 10.02% (signed -10.02%); every other gate run on the arc passed (unseen points worst ratio 0.220, timed path -0.75%, +0.63%) | kit median 25% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ff the notes on this machine measured the combined models' pfet too weak against the kit's tables, which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 SLEEP->X arc, plain netlist, ff_n40C_1v65 | miss | kit median of \|error\|: cell_rise 16.36% (signed +9.23%), cell_fall 3.00% (signed -3.00%), rise_transition 26.33% (signed +26.33%) MISS, fall_transition 10.04% (signed -10.04%); every other gate run on the arc passed (unseen points worst ratio 0.203, timed path -0.96%, +1.21%) | kit median 25% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ff the notes on this machine measured the combined models' pfet too weak against the kit's tables, which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 A->X arc, plain netlist, ff_n40C_1v56 | miss | kit median of \|error\|: cell_rise 14.70% (signed +4.91%), cell_fall 2.28% (signed -0.69%), rise_transition 25.67% (signed +25.67%) MISS, fall_transition 9.36% (signed -9.36%); every other gate run on the arc passed (unseen points worst ratio 0.276, timed path -0.93%, +0.54%) | kit median 25% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ff the notes on this machine measured the combined models' pfet too weak against the kit's tables, which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 SLEEP->X arc, plain netlist, ff_n40C_1v56 | miss | kit median of \|error\|: cell_rise 15.06% (signed +8.71%), cell_fall 2.55% (signed -2.55%), rise_transition 25.76% (signed +25.76%) MISS, fall_transition 9.07% (signed -9.07%); every other gate run on the arc passed (unseen points worst ratio 0.202, timed path -1.10%, +1.13%) | kit median 25% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ff the notes on this machine measured the combined models' pfet too weak against the kit's tables, which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 A->X arc, extracted netlist, ff | miss | kit median of \|error\|: cell_rise 25.39% (signed +24.58%) MISS, cell_fall 17.16% (signed +17.16%) MISS, rise_transition 29.01% (signed +29.01%) MISS, fall_transition 5.87% (signed +5.87%); every other gate run on the arc passed (unseen points worst ratio 0.397, playback stored crossings worst 0.61% of the rail, timed path -0.49%, +0.87%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty and side file: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 SLEEP->X arc, extracted netlist, ff | miss | kit median of \|error\|: cell_rise 27.29% (signed +26.26%) MISS, cell_fall 13.06% (signed +13.06%) MISS, rise_transition 29.20% (signed +29.20%) MISS, fall_transition 7.64% (signed +7.64%); every other gate run on the arc passed (unseen points worst ratio 0.352, playback stored crossings worst 0.48% of the rail, timed path -0.54%, +1.69%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty and side file: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 A->X arc, extracted netlist, ff_n40C_1v76 | miss | kit median of \|error\|: cell_rise 21.46% (signed +21.46%) MISS, cell_fall 18.14% (signed +18.14%) MISS, rise_transition 25.65% (signed +25.65%) MISS, fall_transition 8.46% (signed +8.46%); every other gate run on the arc passed (unseen points worst ratio 0.278, timed path -0.85%, +0.76%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 SLEEP->X arc, extracted netlist, ff_n40C_1v76 | miss | kit median of \|error\|: cell_rise 23.28% (signed +23.28%) MISS, cell_fall 15.82% (signed +15.82%) MISS, rise_transition 25.71% (signed +25.71%) MISS, fall_transition 8.66% (signed +8.66%); every other gate run on the arc passed (unseen points worst ratio 0.199, timed path -0.84%, +1.59%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 A->X arc, extracted netlist, ff_n40C_1v65 | miss | kit median of \|error\|: cell_rise 19.47% (signed +19.47%) MISS, cell_fall 18.67% (signed +18.67%) MISS, rise_transition 24.42% (signed +24.42%) MISS, fall_transition 10.75% (signed +10.75%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.179, timed path -1.12%, +0.67%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 SLEEP->X arc, extracted netlist, ff_n40C_1v65 | miss | kit median of \|error\|: cell_rise 21.33% (signed +21.33%) MISS, cell_fall 17.18% (signed +17.18%) MISS, rise_transition 24.41% (signed +24.41%) MISS, fall_transition 10.76% (signed +10.76%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.163, timed path -1.06%, +1.50%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 A->X arc, extracted netlist, ff_n40C_1v56 | miss | kit median of \|error\|: cell_rise 18.39% (signed +18.39%) MISS, cell_fall 20.02% (signed +20.02%) MISS, rise_transition 23.31% (signed +23.31%) MISS, fall_transition 13.26% (signed +13.26%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.424, timed path -1.37%, +0.58%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 SLEEP->X arc, extracted netlist, ff_n40C_1v56 | miss | kit median of \|error\|: cell_rise 19.57% (signed +19.57%) MISS, cell_fall 18.62% (signed +18.62%) MISS, rise_transition 23.49% (signed +23.49%) MISS, fall_transition 13.51% (signed +13.51%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.310, timed path -1.28%, +1.41%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 A->X arc, plain netlist, ff | miss | kit median of \|error\|: cell_rise 19.52% (signed -19.52%), cell_fall 4.59% (signed +2.89%), rise_transition 28.71% (signed -28.71%) MISS, fall_transition 30.06% (signed -30.06%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.141, playback stored crossings worst 0.37% of the rail, timed path -0.78%, -0.15%) | kit median 25% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty and side file: it missed the kit gate only (kit median); every other gate run on the arc passed. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ff the notes on this machine measured the combined models' pfet too weak against the kit's tables, which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 SLEEP->X arc, plain netlist, ff | miss | kit median of \|error\|: cell_rise 18.99% (signed -18.99%), cell_fall 14.41% (signed -13.54%), rise_transition 28.36% (signed -28.36%) MISS, fall_transition 30.86% (signed -30.86%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.252, playback stored crossings worst 0.50% of the rail, timed path +0.04%, +0.52%) | kit median 25% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty and side file: it missed the kit gate only (kit median); every other gate run on the arc passed. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ff the notes on this machine measured the combined models' pfet too weak against the kit's tables, which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 A->X arc, plain netlist, ff_n40C_1v76 | miss | kit median of \|error\|: cell_rise 17.16% (signed -17.16%), cell_fall 4.14% (signed +3.13%), rise_transition 29.71% (signed -29.71%) MISS, fall_transition 30.40% (signed -30.40%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.118, timed path -0.77%, -0.20%) | kit median 25% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ff the notes on this machine measured the combined models' pfet too weak against the kit's tables, which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 SLEEP->X arc, plain netlist, ff_n40C_1v76 | miss | kit median of \|error\|: cell_rise 18.28% (signed -18.28%), cell_fall 14.71% (signed -13.67%), rise_transition 29.76% (signed -29.76%) MISS, fall_transition 31.24% (signed -31.24%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.176, timed path -0.11%, +0.44%) | kit median 25% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ff the notes on this machine measured the combined models' pfet too weak against the kit's tables, which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 A->X arc, plain netlist, ff_n40C_1v65 | miss | kit median of \|error\|: cell_rise 17.36% (signed -17.36%), cell_fall 3.89% (signed +3.24%), rise_transition 30.10% (signed -30.10%) MISS, fall_transition 30.26% (signed -30.26%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.098, timed path -0.79%, -0.26%) | kit median 25% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ff the notes on this machine measured the combined models' pfet too weak against the kit's tables, which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 SLEEP->X arc, plain netlist, ff_n40C_1v65 | miss | kit median of \|error\|: cell_rise 18.72% (signed -18.72%), cell_fall 14.49% (signed -12.99%), rise_transition 29.99% (signed -29.99%) MISS, fall_transition 31.18% (signed -31.18%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.144, timed path -0.22%, +0.36%) | kit median 25% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ff the notes on this machine measured the combined models' pfet too weak against the kit's tables, which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 A->X arc, plain netlist, ff_n40C_1v56 | miss | kit median of \|error\|: cell_rise 17.01% (signed -17.01%), cell_fall 3.76% (signed +3.43%), rise_transition 30.28% (signed -30.28%) MISS, fall_transition 29.69% (signed -29.69%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.083, timed path -0.81%, -0.32%) | kit median 25% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ff the notes on this machine measured the combined models' pfet too weak against the kit's tables, which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 SLEEP->X arc, plain netlist, ff_n40C_1v56 | miss | kit median of \|error\|: cell_rise 18.54% (signed -18.54%), cell_fall 14.51% (signed -13.01%), rise_transition 30.13% (signed -30.13%) MISS, fall_transition 31.10% (signed -31.10%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.120, timed path -0.33%, +0.29%) | kit median 25% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ff the notes on this machine measured the combined models' pfet too weak against the kit's tables, which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 A->X arc, extracted netlist, ff | miss | kit median of \|error\|: cell_rise 3.42% (signed -1.47%), cell_fall 13.40% (signed +10.57%) MISS, rise_transition 9.23% (signed -9.23%), fall_transition 11.13% (signed -11.13%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.096, playback stored crossings worst 0.28% of the rail, timed path -0.66%, -0.11%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty and side file: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 SLEEP->X arc, extracted netlist, ff | miss | kit median of \|error\|: cell_rise 4.99% (signed -4.99%), cell_fall 12.45% (signed +6.65%) MISS, rise_transition 8.84% (signed -8.84%), fall_transition 12.09% (signed -12.09%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.180, playback stored crossings worst 0.39% of the rail, timed path -0.01%, +0.86%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty and side file: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 A->X arc, extracted netlist, ff_n40C_1v76 | miss | kit median of \|error\|: cell_rise 4.25% (signed -1.06%), cell_fall 12.88% (signed +11.33%) MISS, rise_transition 9.84% (signed -9.84%), fall_transition 10.70% (signed -10.70%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.091, timed path -0.68%, -0.21%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 SLEEP->X arc, extracted netlist, ff_n40C_1v76 | miss | kit median of \|error\|: cell_rise 5.23% (signed -5.23%), cell_fall 12.55% (signed +6.59%) MISS, rise_transition 9.57% (signed -9.57%), fall_transition 11.85% (signed -11.85%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.140, timed path -0.17%, +0.77%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 A->X arc, extracted netlist, ff_n40C_1v65 | miss | kit median of \|error\|: cell_rise 4.19% (signed -0.81%), cell_fall 12.59% (signed +12.18%) MISS, rise_transition 9.74% (signed -9.74%), fall_transition 9.81% (signed -9.81%); every other gate run on the arc passed (unseen points worst ratio 0.089, timed path -0.71%, -0.26%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 SLEEP->X arc, extracted netlist, ff_n40C_1v65 | miss | kit median of \|error\|: cell_rise 4.84% (signed -4.84%), cell_fall 9.93% (signed +6.73%), rise_transition 9.41% (signed -9.41%), fall_transition 10.52% (signed -10.52%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.120, timed path -0.27%, +0.70%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 A->X arc, extracted netlist, ff_n40C_1v56 | miss | kit median of \|error\|: cell_rise 3.52% (signed +0.05%), cell_fall 12.69% (signed +12.21%) MISS, rise_transition 9.29% (signed -9.29%), fall_transition 7.74% (signed -7.74%); every other gate run on the arc passed (unseen points worst ratio 0.084, timed path -0.74%, -0.32%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__nor2_1 A->Y arc, plain netlist, ff_n40C_1v65 | miss | kit median of \|error\|: cell_rise 20.16% (signed +20.16%), cell_fall 8.13% (signed +5.35%), rise_transition 27.27% (signed +27.27%) MISS, fall_transition 4.71% (signed -3.65%); every other gate run on the arc passed (unseen points worst ratio 0.510, timed path +0.62%, +1.55%) | kit median 25% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ff the notes on this machine measured the combined models' pfet too weak against the kit's tables, which no netlist change here removes |
| sky130_fd_sc_hd__nor2_1 A->Y arc, plain netlist, ff_n40C_1v56 | miss | kit median of \|error\|: cell_rise 20.05% (signed +20.05%), cell_fall 8.42% (signed +6.33%), rise_transition 29.00% (signed +29.00%) MISS, fall_transition 5.77% (signed -4.61%); every other gate run on the arc passed (unseen points worst ratio 0.283, timed path +0.45%, +1.52%) | kit median 25% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ff the notes on this machine measured the combined models' pfet too weak against the kit's tables, which no netlist change here removes |
| sky130_fd_sc_hd__nor2_1 A->Y arc, extracted netlist, ff | miss | kit median of \|error\|: cell_rise 23.05% (signed +23.05%) MISS, cell_fall 13.55% (signed +8.49%) MISS, rise_transition 34.16% (signed +34.16%) MISS, fall_transition 2.88% (signed +2.88%); every other gate run on the arc passed (unseen points worst ratio 0.610, playback stored crossings worst 0.85% of the rail, timed path +0.80%, +1.91%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty and side file: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__nor2_1 B->Y arc, extracted netlist, ff | miss | kit median of \|error\|: cell_rise 23.60% (signed +23.60%) MISS, cell_fall 17.92% (signed +8.62%) MISS, rise_transition 33.98% (signed +33.98%) MISS, fall_transition 2.77% (signed +2.77%); every other gate run on the arc passed (unseen points worst ratio 0.736, playback stored crossings worst 1.42% of the rail, timed path +1.90%, +1.75%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty and side file: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__nor2_1 A->Y arc, extracted netlist, ff_n40C_1v76 | miss | kit median of \|error\|: cell_rise 21.34% (signed +21.34%) MISS, cell_fall 13.75% (signed +12.38%) MISS, rise_transition 30.48% (signed +30.48%) MISS, fall_transition 4.97% (signed +4.97%); every other gate run on the arc passed (unseen points worst ratio 0.368, timed path +0.52%, +1.73%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__nor2_1 B->Y arc, extracted netlist, ff_n40C_1v76 | miss | kit median of \|error\|: cell_rise 22.84% (signed +22.84%) MISS, cell_fall 17.44% (signed +11.74%) MISS, rise_transition 31.33% (signed +31.33%) MISS, fall_transition 5.37% (signed +5.37%); every other gate run on the arc passed (unseen points worst ratio 0.538, timed path +1.61%, +1.55%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__nor2_1 A->Y arc, extracted netlist, ff_n40C_1v65 | miss | kit median of \|error\|: cell_rise 21.05% (signed +21.05%) MISS, cell_fall 14.26% (signed +13.91%) MISS, rise_transition 29.97% (signed +29.97%) MISS, fall_transition 5.53% (signed +5.53%); every other gate run on the arc passed (unseen points worst ratio 0.237, timed path +0.22%, +1.53%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__nor2_1 B->Y arc, extracted netlist, ff_n40C_1v65 | miss | kit median of \|error\|: cell_rise 22.39% (signed +22.39%) MISS, cell_fall 17.10% (signed +14.01%) MISS, rise_transition 30.03% (signed +30.03%) MISS, fall_transition 5.32% (signed +5.32%); every other gate run on the arc passed (unseen points worst ratio 0.332, timed path +1.32%, +1.33%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__nor2_1 A->Y arc, extracted netlist, ff_n40C_1v56 | miss | kit median of \|error\|: cell_rise 20.86% (signed +20.86%) MISS, cell_fall 15.19% (signed +15.19%) MISS, rise_transition 30.47% (signed +30.47%) MISS, fall_transition 5.10% (signed +5.10%); every other gate run on the arc passed (unseen points worst ratio 0.191, timed path +0.02%, +1.41%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__nor2_1 B->Y arc, extracted netlist, ff_n40C_1v56 | miss | kit median of \|error\|: cell_rise 23.10% (signed +23.10%) MISS, cell_fall 17.02% (signed +14.80%) MISS, rise_transition 29.80% (signed +29.80%) MISS, fall_transition 4.55% (signed +4.55%); every other gate run on the arc passed (unseen points worst ratio 0.222, timed path +1.17%, +1.19%) | kit median 10% | usable-droop run --corner ff --cells all --jobs 6 (whole roster at ff and at the kit's three lower ff supplies, plain and extracted, refined grids, 5 supplies on the nominal side file; the issue-9 code of 2026-12-18, commit 7a44d79 of its working branch, started 2026-12-18T08:58; reports/roster-ff.md) | left out of the published Liberty: it missed the kit gate only (kit median); every other gate run on the arc passed. At ff the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the pfet too weak at ff against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y arc, plain netlist, ss_100C_1v40 | miss | kit median of \|error\|: cell_rise 5.03% (signed +3.48%), cell_fall 25.51% (signed -25.51%) MISS, rise_transition 5.71% (signed -5.71%), fall_transition 24.78% (signed -24.78%); every other gate run on the arc passed (unseen points worst ratio 0.432, timed path -2.19%, -2.02%) | kit median 25% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ss the notes on this machine measured the combined models' nfet too strong against the kit's tables (lpflow_clkinvkapwr_1 plain at ss: cell_fall -22.4%), which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y arc, extracted netlist, ss | miss | kit median of \|error\|: cell_rise 6.51% (signed -4.15%), cell_fall 14.14% (signed -14.14%) MISS, rise_transition 6.50% (signed -6.50%), fall_transition 13.95% (signed -13.95%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.442, playback stored crossings worst 1.24% of the rail, timed path -1.30%, -1.44%) | kit median 10% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. At ss the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the nfet too strong at ss against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y arc, extracted netlist, ss_100C_1v40 | miss | kit median of \|error\|: cell_rise 5.15% (signed -3.83%), cell_fall 16.48% (signed -16.48%) MISS, rise_transition 5.77% (signed -5.77%), fall_transition 17.28% (signed -17.28%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.466, timed path -2.76%, -3.01%) | kit median 10% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. At ss the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the nfet too strong at ss against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 A->Y arc, extracted netlist, ss | miss | kit median of \|error\|: cell_rise 9.19% (signed -9.19%), cell_fall 11.55% (signed -11.55%) MISS, rise_transition 13.57% (signed -13.57%) MISS, fall_transition 8.24% (signed -8.24%); every other gate run on the arc passed (unseen points worst ratio 0.411, playback stored crossings worst 1.32% of the rail, timed path -0.91%, -0.63%) | kit median 10% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. At ss the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the nfet too strong at ss against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 A->Y arc, extracted netlist, ss_100C_1v40 | miss | kit median of \|error\|: cell_rise 8.86% (signed -8.86%), cell_fall 13.96% (signed -13.96%) MISS, rise_transition 13.83% (signed -13.83%) MISS, fall_transition 11.49% (signed -11.49%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.511, timed path -2.92%, -2.75%) | kit median 10% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. At ss the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the nfet too strong at ss against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A->X arc, plain netlist, ss | miss | kit median of \|error\|: cell_rise 26.81% (signed -26.81%) MISS, cell_fall 14.48% (signed -14.48%), rise_transition 16.87% (signed -16.87%), fall_transition 17.56% (signed -17.56%); every other gate run on the arc passed (unseen points worst ratio 0.254, playback stored crossings worst 0.39% of the rail, timed path -2.16%, -0.19%) | kit median 25% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ss the notes on this machine measured the combined models' nfet too strong against the kit's tables (lpflow_clkinvkapwr_1 plain at ss: cell_fall -22.4%), which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A->X arc, plain netlist, ss_100C_1v40 | miss | kit median of \|error\|: cell_rise 25.36% (signed -25.36%) MISS, cell_fall 16.57% (signed -16.57%), rise_transition 13.30% (signed -13.30%), fall_transition 17.94% (signed -17.94%); every other gate run on the arc passed (unseen points worst ratio 0.287, timed path -2.56%, -0.64%) | kit median 25% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ss the notes on this machine measured the combined models' nfet too strong against the kit's tables (lpflow_clkinvkapwr_1 plain at ss: cell_fall -22.4%), which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A->X arc, extracted netlist, ss | miss | kit median of \|error\|: cell_rise 14.99% (signed -14.99%) MISS, cell_fall 8.99% (signed -8.99%), rise_transition 15.61% (signed -15.61%) MISS, fall_transition 10.64% (signed -10.64%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.210, playback stored crossings worst 0.46% of the rail, timed path -1.83%, -0.09%) | kit median 10% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. At ss the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the nfet too strong at ss against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A->X arc, extracted netlist, ss_100C_1v40 | miss | kit median of \|error\|: cell_rise 15.04% (signed -15.04%) MISS, cell_fall 11.45% (signed -11.45%) MISS, rise_transition 14.85% (signed -14.85%) MISS, fall_transition 13.42% (signed -13.42%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.367, timed path -2.28%, -0.52%) | kit median 10% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. At ss the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the nfet too strong at ss against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 A->X arc, plain netlist, ss | miss | kit median of \|error\|: cell_rise 27.44% (signed -27.44%) MISS, cell_fall 15.75% (signed -15.75%), rise_transition 26.81% (signed -26.81%) MISS, fall_transition 18.54% (signed -18.54%); every other gate run on the arc passed (unseen points worst ratio 0.301, playback stored crossings worst 0.39% of the rail, timed path -2.07%, -0.44%) | kit median 25% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ss the notes on this machine measured the combined models' nfet too strong against the kit's tables (lpflow_clkinvkapwr_1 plain at ss: cell_fall -22.4%), which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 A->X arc, plain netlist, ss_100C_1v40 | miss | kit median of \|error\|: cell_rise 26.06% (signed -26.06%) MISS, cell_fall 16.61% (signed -16.61%), rise_transition 26.32% (signed -26.32%) MISS, fall_transition 19.03% (signed -19.03%); every other gate run on the arc passed (unseen points worst ratio 0.276, timed path -2.39%, -0.69%) | kit median 25% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ss the notes on this machine measured the combined models' nfet too strong against the kit's tables (lpflow_clkinvkapwr_1 plain at ss: cell_fall -22.4%), which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 A->X arc, extracted netlist, ss | miss | kit median of \|error\|: cell_rise 16.48% (signed -16.48%) MISS, cell_fall 12.33% (signed -12.33%) MISS, rise_transition 19.08% (signed -19.08%) MISS, fall_transition 12.69% (signed -12.69%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.354, playback stored crossings worst 0.31% of the rail, timed path -1.83%, -0.48%) | kit median 10% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. At ss the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the nfet too strong at ss against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 A->X arc, extracted netlist, ss_100C_1v40 | miss | kit median of \|error\|: cell_rise 16.96% (signed -16.96%) MISS, cell_fall 13.53% (signed -13.53%) MISS, rise_transition 18.68% (signed -18.68%) MISS, fall_transition 13.92% (signed -13.92%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.429, timed path -2.12%, -0.74%) | kit median 10% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. At ss the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the nfet too strong at ss against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 A->X arc, plain netlist, ss | miss | kit median of \|error\|: cell_rise 21.91% (signed -21.91%), cell_fall 24.06% (signed -24.06%), rise_transition 7.35% (signed -7.35%), fall_transition 26.12% (signed -26.12%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.327, playback stored crossings worst 0.78% of the rail, timed path -1.12%, -0.35%) | kit median 25% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ss the notes on this machine measured the combined models' nfet too strong against the kit's tables (lpflow_clkinvkapwr_1 plain at ss: cell_fall -22.4%), which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 A->X arc, plain netlist, ss_100C_1v40 | miss | kit median of \|error\|: cell_rise 18.49% (signed -18.49%), cell_fall 27.19% (signed -27.19%) MISS, rise_transition 4.63% (signed -4.63%), fall_transition 29.70% (signed -29.70%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.334, timed path -1.35%, -0.59%) | kit median 25% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ss the notes on this machine measured the combined models' nfet too strong against the kit's tables (lpflow_clkinvkapwr_1 plain at ss: cell_fall -22.4%), which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 A->X arc, extracted netlist, ss | miss | kit median of \|error\|: cell_rise 9.53% (signed -9.53%), cell_fall 13.38% (signed -13.38%) MISS, rise_transition 5.70% (signed -5.70%), fall_transition 16.77% (signed -16.77%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.239, playback stored crossings worst 0.84% of the rail, timed path -1.49%, -0.32%) | kit median 10% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. At ss the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the nfet too strong at ss against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 SLEEP->X arc, extracted netlist, ss | miss | kit median of \|error\|: cell_rise 7.01% (signed -6.70%), cell_fall 13.49% (signed -13.49%) MISS, rise_transition 6.07% (signed -6.07%), fall_transition 10.78% (signed -10.78%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.324, playback stored crossings worst 0.46% of the rail, timed path -2.33%, +1.11%) | kit median 10% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. At ss the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the nfet too strong at ss against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 A->X arc, extracted netlist, ss_100C_1v40 | miss | kit median of \|error\|: cell_rise 10.02% (signed -10.02%) MISS, cell_fall 15.80% (signed -15.80%) MISS, rise_transition 6.67% (signed -6.67%), fall_transition 20.53% (signed -20.53%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.541, timed path -2.00%, -0.52%) | kit median 10% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. At ss the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the nfet too strong at ss against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 SLEEP->X arc, extracted netlist, ss_100C_1v40 | miss | kit median of \|error\|: cell_rise 7.04% (signed -7.04%), cell_fall 17.62% (signed -17.62%) MISS, rise_transition 5.94% (signed -5.94%), fall_transition 17.01% (signed -17.01%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.351, timed path -3.34%, +0.73%) | kit median 10% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. At ss the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the nfet too strong at ss against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 A->X arc, plain netlist, ss | miss | kit median of \|error\|: cell_rise 23.24% (signed -23.24%), cell_fall 25.78% (signed -25.78%) MISS, rise_transition 6.53% (signed -6.53%), fall_transition 27.87% (signed -27.87%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.480, playback stored crossings worst 0.72% of the rail, timed path -1.67%, +0.65%) | kit median 25% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ss the notes on this machine measured the combined models' nfet too strong against the kit's tables (lpflow_clkinvkapwr_1 plain at ss: cell_fall -22.4%), which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 SLEEP->X arc, plain netlist, ss | miss | kit median of \|error\|: cell_rise 20.84% (signed -20.84%), cell_fall 26.97% (signed -26.97%) MISS, rise_transition 6.49% (signed -6.49%), fall_transition 27.94% (signed -27.94%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.342, playback stored crossings worst 0.59% of the rail, timed path -1.72%, +1.41%) | kit median 25% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ss the notes on this machine measured the combined models' nfet too strong against the kit's tables (lpflow_clkinvkapwr_1 plain at ss: cell_fall -22.4%), which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 A->X arc, plain netlist, ss_100C_1v40 | miss | kit median of \|error\|: cell_rise 19.62% (signed -19.62%), cell_fall 30.13% (signed -30.13%) MISS, rise_transition 3.93% (signed -3.09%), fall_transition 31.93% (signed -31.93%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.347, timed path -1.94%, +0.60%) | kit median 25% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ss the notes on this machine measured the combined models' nfet too strong against the kit's tables (lpflow_clkinvkapwr_1 plain at ss: cell_fall -22.4%), which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 SLEEP->X arc, plain netlist, ss_100C_1v40 | miss | kit median of \|error\|: cell_rise 17.60% (signed -17.60%), cell_fall 30.43% (signed -30.43%) MISS, rise_transition 3.96% (signed -3.04%), fall_transition 31.96% (signed -31.96%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.326, timed path -1.96%, +1.38%) | kit median 25% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ss the notes on this machine measured the combined models' nfet too strong against the kit's tables (lpflow_clkinvkapwr_1 plain at ss: cell_fall -22.4%), which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 A->X arc, extracted netlist, ss | miss | kit median of \|error\|: cell_rise 11.00% (signed -11.00%) MISS, cell_fall 14.55% (signed -14.55%) MISS, rise_transition 8.28% (signed -8.28%), fall_transition 17.06% (signed -17.06%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.327, playback stored crossings worst 0.63% of the rail, timed path -2.11%, +0.68%) | kit median 10% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. At ss the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the nfet too strong at ss against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 SLEEP->X arc, extracted netlist, ss | miss | kit median of \|error\|: cell_rise 9.95% (signed -9.95%), cell_fall 14.95% (signed -14.95%) MISS, rise_transition 8.41% (signed -8.41%), fall_transition 17.14% (signed -17.14%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.264, playback stored crossings worst 0.74% of the rail, timed path -1.96%, +1.67%) | kit median 10% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. At ss the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the nfet too strong at ss against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 A->X arc, extracted netlist, ss_100C_1v40 | miss | kit median of \|error\|: cell_rise 11.33% (signed -11.33%) MISS, cell_fall 17.28% (signed -17.28%) MISS, rise_transition 8.20% (signed -8.20%), fall_transition 21.68% (signed -21.68%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.618, timed path -2.63%, +0.63%) | kit median 10% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. At ss the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the nfet too strong at ss against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 SLEEP->X arc, extracted netlist, ss_100C_1v40 | miss | kit median of \|error\|: cell_rise 10.29% (signed -10.29%) MISS, cell_fall 17.36% (signed -17.36%) MISS, rise_transition 8.35% (signed -8.35%), fall_transition 21.34% (signed -21.34%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.428, timed path -2.45%, +1.59%) | kit median 10% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. At ss the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the nfet too strong at ss against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 A->X arc, plain netlist, ss | miss | kit median of \|error\|: cell_rise 39.37% (signed -39.37%) MISS, cell_fall 24.91% (signed -24.91%), rise_transition 41.29% (signed -41.29%) MISS, fall_transition 37.97% (signed -37.97%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.192, playback stored crossings worst 0.36% of the rail, timed path -0.83%, -0.41%) | kit median 25% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ss the notes on this machine measured the combined models' nfet too strong against the kit's tables (lpflow_clkinvkapwr_1 plain at ss: cell_fall -22.4%), which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 SLEEP->X arc, plain netlist, ss | miss | kit median of \|error\|: cell_rise 33.11% (signed -33.11%) MISS, cell_fall 36.96% (signed -36.96%) MISS, rise_transition 39.76% (signed -39.76%) MISS, fall_transition 38.35% (signed -38.35%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.627, playback stored crossings worst 0.39% of the rail, timed path -0.34%, +0.54%) | kit median 25% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ss the notes on this machine measured the combined models' nfet too strong against the kit's tables (lpflow_clkinvkapwr_1 plain at ss: cell_fall -22.4%), which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 A->X arc, plain netlist, ss_100C_1v40 | miss | kit median of \|error\|: cell_rise 38.96% (signed -38.96%) MISS, cell_fall 25.02% (signed -25.02%) MISS, rise_transition 39.55% (signed -39.55%) MISS, fall_transition 37.33% (signed -37.33%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.240, timed path -0.90%, -0.49%) | kit median 25% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ss the notes on this machine measured the combined models' nfet too strong against the kit's tables (lpflow_clkinvkapwr_1 plain at ss: cell_fall -22.4%), which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 SLEEP->X arc, plain netlist, ss_100C_1v40 | miss | kit median of \|error\|: cell_rise 32.21% (signed -32.21%) MISS, cell_fall 35.53% (signed -35.53%) MISS, rise_transition 34.73% (signed -34.73%) MISS, fall_transition 37.55% (signed -37.55%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.303, timed path -0.45%, +0.43%) | kit median 25% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ss the notes on this machine measured the combined models' nfet too strong against the kit's tables (lpflow_clkinvkapwr_1 plain at ss: cell_fall -22.4%), which no netlist change here removes |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 A->X arc, extracted netlist, ss | miss | kit median of \|error\|: cell_rise 23.81% (signed -23.81%) MISS, cell_fall 17.81% (signed -17.81%) MISS, rise_transition 28.24% (signed -28.24%) MISS, fall_transition 25.06% (signed -25.06%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.151, playback stored crossings worst 0.17% of the rail, timed path -0.75%, -0.41%) | kit median 10% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. At ss the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the nfet too strong at ss against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 SLEEP->X arc, extracted netlist, ss | miss | kit median of \|error\|: cell_rise 22.89% (signed -22.89%) MISS, cell_fall 25.37% (signed -25.37%) MISS, rise_transition 28.24% (signed -28.24%) MISS, fall_transition 25.48% (signed -25.48%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.261, playback stored crossings worst 0.35% of the rail, timed path -0.33%, +0.83%) | kit median 10% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. At ss the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the nfet too strong at ss against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 A->X arc, extracted netlist, ss_100C_1v40 | miss | kit median of \|error\|: cell_rise 24.40% (signed -24.40%) MISS, cell_fall 17.91% (signed -17.91%) MISS, rise_transition 26.59% (signed -26.59%) MISS, fall_transition 25.20% (signed -25.20%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.203, timed path -0.83%, -0.49%) | kit median 10% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. At ss the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the nfet too strong at ss against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 SLEEP->X arc, extracted netlist, ss_100C_1v40 | miss | kit median of \|error\|: cell_rise 22.30% (signed -22.30%) MISS, cell_fall 25.07% (signed -25.07%) MISS, rise_transition 26.56% (signed -26.56%) MISS, fall_transition 25.66% (signed -25.66%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.255, timed path -0.49%, +0.71%) | kit median 10% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. At ss the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the nfet too strong at ss against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__nor2_1 A->Y arc, plain netlist, ss | miss | kit median of \|error\|: cell_rise 6.16% (signed +2.35%), cell_fall 25.87% (signed -25.87%) MISS, rise_transition 6.17% (signed -2.74%), fall_transition 20.58% (signed -20.58%); every other gate run on the arc passed (unseen points worst ratio 0.647, playback stored crossings worst 0.72% of the rail, timed path -1.81%, +1.23%) | kit median 25% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ss the notes on this machine measured the combined models' nfet too strong against the kit's tables (lpflow_clkinvkapwr_1 plain at ss: cell_fall -22.4%), which no netlist change here removes |
| sky130_fd_sc_hd__nor2_1 B->Y arc, plain netlist, ss | miss | kit median of \|error\|: cell_rise 6.36% (signed +4.38%), cell_fall 25.85% (signed -25.85%) MISS, rise_transition 6.06% (signed -3.91%), fall_transition 20.43% (signed -20.43%); missed: unseen points B->Y cell_fall: worst 23.70% / 30.57 ps, ratio to the bound 1.817 at slew 3.54 ns, load 0.0009589 pF (144 points); the other figures: unseen points worst ratio 1.817, playback stored crossings worst 0.95% of the rail, timed path -1.18%, +0.85% | kit median 25%; unseen points 5% or 2 ps | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median, unseen points. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ss the notes on this machine measured the combined models' nfet too strong against the kit's tables (lpflow_clkinvkapwr_1 plain at ss: cell_fall -22.4%), which no netlist change here removes; its unseen-point miss is the Liberty table read between grid points at a large slew and the smallest loads (3.54 ns, 0.00096 pF), where cell_fall bends most with slew; not measured further |
| sky130_fd_sc_hd__nor2_1 A->Y arc, plain netlist, ss_100C_1v40 | miss | kit median of \|error\|: cell_rise 7.95% (signed +5.40%), cell_fall 27.26% (signed -27.26%) MISS, rise_transition 7.86% (signed -0.35%), fall_transition 26.10% (signed -26.10%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.519, timed path -2.41%, +0.99%) | kit median 25% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ss the notes on this machine measured the combined models' nfet too strong against the kit's tables (lpflow_clkinvkapwr_1 plain at ss: cell_fall -22.4%), which no netlist change here removes |
| sky130_fd_sc_hd__nor2_1 B->Y arc, plain netlist, ss_100C_1v40 | miss | kit median of \|error\|: cell_rise 8.26% (signed +6.13%), cell_fall 27.50% (signed -27.50%) MISS, rise_transition 8.04% (signed -2.32%), fall_transition 24.01% (signed -24.01%); every other gate run on the arc passed (unseen points worst ratio 0.936, timed path -1.65%, +0.48%) | kit median 25% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. The plain netlist is the kit's SPICE as shipped (no wiring capacitance, no SA/SB); at ss the notes on this machine measured the combined models' nfet too strong against the kit's tables (lpflow_clkinvkapwr_1 plain at ss: cell_fall -22.4%), which no netlist change here removes |
| sky130_fd_sc_hd__nor2_1 A->Y arc, extracted netlist, ss | miss | kit median of \|error\|: cell_rise 4.36% (signed -4.29%), cell_fall 15.01% (signed -15.01%) MISS, rise_transition 3.43% (signed -3.43%), fall_transition 12.52% (signed -12.52%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.310, playback stored crossings worst 0.60% of the rail, timed path -2.31%, +0.95%) | kit median 10% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. At ss the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the nfet too strong at ss against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__nor2_1 B->Y arc, extracted netlist, ss | miss | kit median of \|error\|: cell_rise 3.81% (signed -3.07%), cell_fall 14.65% (signed -14.65%) MISS, rise_transition 3.57% (signed -3.57%), fall_transition 9.15% (signed -9.15%); every other gate run on the arc passed (unseen points worst ratio 0.351, playback stored crossings worst 0.91% of the rail, timed path -1.60%, +0.49%) | kit median 10% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. At ss the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the nfet too strong at ss against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__nor2_1 A->Y arc, extracted netlist, ss_100C_1v40 | miss | kit median of \|error\|: cell_rise 4.58% (signed -4.58%), cell_fall 19.08% (signed -19.08%) MISS, rise_transition 3.57% (signed -3.57%), fall_transition 19.52% (signed -19.52%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.358, timed path -3.38%, +0.51%) | kit median 10% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. At ss the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the nfet too strong at ss against the kit's tables), which no extraction change removes |
| sky130_fd_sc_hd__nor2_1 B->Y arc, extracted netlist, ss_100C_1v40 | miss | kit median of \|error\|: cell_rise 4.09% (signed -3.24%), cell_fall 18.95% (signed -18.95%) MISS, rise_transition 4.09% (signed -4.09%), fall_transition 16.73% (signed -16.73%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.374, timed path -2.41%, +0.06%) | kit median 10% | usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss (whole roster at ss and at the kit's lower ss supply ss_100C_1v40, plain and extracted, refined grids, 5 supplies on the nominal side file; commit 8589840 with ss added to project.toml [build], started 2026-12-18T12:37, 3543 s, its sweep units read back from the earlier ss runs of the same decks; reports/roster-ss.md) | left out of the published Liberty and side file: it missed kit median. At ss the extracted netlist, with the layout's SA/SB, still differs from the kit's tables by the process corner's offset (the notes on this machine: the nfet too strong at ss against the kit's tables), which no extraction change removes |
| method (a) at tt: chain delay stepped through the stored waveforms, on the unseen set | miss | worst 4.90 times the bound (unseen.tt.007, +24.49%); 8 of 40 cases missed: unseen.tt.007, unseen.tt.010, unseen.tt.018, unseen.tt.019, unseen.tt.020, unseen.tt.024, unseen.tt.030, unseen.tt.036; 80% of the cases within the bound; dip-induced change, median error 38.4% | worst error at most 5% or 2 ps, whichever is larger, against method (c) on grid points and dip shapes it never saw | usable-droop compare tests/cases/study/unseen_tt.json tests/cases/study/unseen_ff.json tests/cases/study/unseen_ss.json --waveforms DIR --dc-count 40 (commit b54af7f; side files of lpflow_clkinvkapwr_1, plain netlist, from usable-droop run --cells lpflow_clkinvkapwr_1 --kind plain --corner tt\|ff\|ss --checks kit at commit 90f9d1a; started 2026-12-18 13:14) | method (a) is not claimed at this corner. It steps each stage through its stored crossing times with a per-edge frame, a drive-dependent rate and a fixed input capacitance for the next stage's load (README, 'Methods (a) and (b)'); the misses are not measured further. The cases stay in the set |
| method (a) at ff: chain delay stepped through the stored waveforms, on the unseen set | miss | worst 3.88 times the bound (unseen.ff.016, -19.39%); 5 of 40 cases missed: unseen.ff.000, unseen.ff.016, unseen.ff.017, unseen.ff.028, unseen.ff.038; 88% of the cases within the bound; dip-induced change, median error 27.9% | worst error at most 5% or 2 ps, whichever is larger, against method (c) on grid points and dip shapes it never saw | usable-droop compare tests/cases/study/unseen_tt.json tests/cases/study/unseen_ff.json tests/cases/study/unseen_ss.json --waveforms DIR --dc-count 40 (commit b54af7f; side files of lpflow_clkinvkapwr_1, plain netlist, from usable-droop run --cells lpflow_clkinvkapwr_1 --kind plain --corner tt\|ff\|ss --checks kit at commit 90f9d1a; started 2026-12-18 13:14) | method (a) is not claimed at this corner. It steps each stage through its stored crossing times with a per-edge frame, a drive-dependent rate and a fixed input capacitance for the next stage's load (README, 'Methods (a) and (b)'); the misses are not measured further. The cases stay in the set |
| method (a) at ss: chain delay stepped through the stored waveforms, on the unseen set | miss | worst 5.67 times the bound (unseen.ss.030, +28.33%); 10 of 40 cases missed: unseen.ss.002, unseen.ss.005, unseen.ss.015, unseen.ss.025, unseen.ss.029, unseen.ss.030, unseen.ss.032, unseen.ss.035, unseen.ss.037, unseen.ss.039; 75% of the cases within the bound; dip-induced change, median error 17.7% | worst error at most 5% or 2 ps, whichever is larger, against method (c) on grid points and dip shapes it never saw | usable-droop compare tests/cases/study/unseen_tt.json tests/cases/study/unseen_ff.json tests/cases/study/unseen_ss.json --waveforms DIR --dc-count 40 (commit b54af7f; side files of lpflow_clkinvkapwr_1, plain netlist, from usable-droop run --cells lpflow_clkinvkapwr_1 --kind plain --corner tt\|ff\|ss --checks kit at commit 90f9d1a; started 2026-12-18 13:14) | method (a) is not claimed at this corner. It steps each stage through its stored crossing times with a per-edge frame, a drive-dependent rate and a fixed input capacitance for the next stage's load (README, 'Methods (a) and (b)'); the misses are not measured further. The cases stay in the set |
| H0's DC check: the table H0 line against the DC-supply pair, on the unseen set | miss | worst 2.06 times the bound (unseen.ss.025 at 1.2 V); cases missed (unseen set, by number): ff at 1.55 V: 3 of 40 (010, 018, 030); ss at 1.2 V: 30 of 40 (001, 002, 004, 005, 006, 007, 008, 009, 011, 015, 016, 017, 018, 020, 021, 023, 024, 025, 026, 027, 028, 029, 031, 032, 033, 034, 035, 036, 037, 039); ss at 1.6 V: 7 of 40 (001, 005, 011, 015, 029, 035, 039); tt at 1.4 V: 16 of 40 (000, 005, 006, 009, 010, 012, 013, 014, 015, 020, 021, 025, 028, 031, 035, 039); table H0 over DC-pair H0, median: tt 0.927, ff 0.940, ss 0.882 | H0 must agree with a separate pair of DC-supply runs: each of the two delays within 5% or 2 ps, whichever is larger | usable-droop compare tests/cases/study/unseen_tt.json tests/cases/study/unseen_ff.json tests/cases/study/unseen_ss.json --waveforms DIR --dc-count 40 (commit b54af7f; side files of lpflow_clkinvkapwr_1, plain netlist, from usable-droop run --cells lpflow_clkinvkapwr_1 --kind plain --corner tt\|ff\|ss --checks kit at commit 90f9d1a; started 2026-12-18 13:14) | the chain stepped through the tables at a constant supply is faster than the transistor-level chain at the lowest stored supply (median -3.3% at tt 1.4 V, -2.4% at ff 1.55 V, -6.9% at ss 1.2 V; within -1.4% to -0.6% at the nominal rails): each stage is loaded by a fixed input capacitance of the next stage; not measured further. Method (b) uses this H0 and is reported, not gated |
| Liberty power: internal_power (rise_power / fall_power) from the project's own runs, the kit median of each power table with a histogram, and OpenSTA's report_power against ngspice | not built | not measured | not gated by the specification (its kit gate names timing tables); each entry type compared with an independent simulation tightly enough to catch a factor of 2 | no run | the supply current of each sweep run is not yet measured, so no internal_power table is written (none is copied from the kit's file: kit.NOT_WRITTEN names it); leakage_power per state and cell_leakage_power are built (usable_droop.leakage, reported beside the kit's values, not gated), their histogram is not |
| synthesis that does not misuse the isolation and always-on cells: Yosys mapping plain logic with the written libraries reports which cells it picked, and the isolation and always-on cells are kept out unless asked for (dont_use or the flow's own list) | not built | not measured. Tried once (2026-12-18, Yosys 0.69, a script outside the tree): with the kit's tt library, `synth; abc -liberty` mapped a&~s onto lpflow_isobufsrc_1 and b\|s onto lpflow_inputiso1p_1 (the issue's finding, reproduced); with one library of four roster cells written by the project (tests/liberty_models tables), `abc -liberty` stopped with 'ABC failed with status B' | none stated (Yosys maps a small design with any cell library written) | yosys -p 'read_verilog d.v; synth -top top; abc -liberty LIB' (a&~s, b\|s, ~c, ~(a\|b)), run once outside the tree | the Yosys check maps each library's own function onto a small design with `extract` (checks/yosys.py); a mapping of other logic with ABC, the cause of ABC's stop on the project's multi-cell library, and the dont_use choice are not built |
| committed Liberty samples (libs/) without rise_capacitance, fall_capacitance, leakage_power, cell_leakage_power and the kit's carried attributes (always_on, is_isolation_cell, isolation_cell_data_pin / enable_pin, clock, cell_footprint, related_bias_pin, physical_connection) | not run | not measured | none stated | no run | the writer carries them from 2026-12-18 (issue 18); the committed samples were written by the roster runs before and need the runs' charges for rise and fall capacitance, so they gain them at the next roster run; the job's own files (CI's samples) carry them |
