# Unmet

This is the project's one list of the parts of the specification that are not built yet, that were
not run, or that were run and measured outside the specification's limit (a miss, with its measured
figure). The test suite parses this table; `.ci/run` prints this file at the end of every run, after
a pass or a failure. A row leaves the list only when its part is built and passes.

| item | kind | measured | the specification's limit | run | reason |
|---|---|---|---|---|---|
| corner ff (ff_n40C_1v95) not characterised | not built | not measured | kit median at most 25% (plain), 10% (extracted); 5% or 2 ps on unseen points; playback within 2% of the rail | no run | the project sweeps only the tt corner; ff is paired with its kit Liberty (kit.corner_pairs) but no run, Liberty or waveform table is made for it |
| corner ss (ss_100C_1v60) not characterised | not built | not measured | kit median at most 25% (plain), 10% (extracted); 5% or 2 ps on unseen points; playback within 2% of the rail | no run | the project sweeps only the tt corner; ss is paired with its kit Liberty (kit.corner_pairs) but no run, Liberty or waveform table is made for it |
| method (a): chain delay by stepping through the stored waveforms, indexed by the instantaneous supply | not built | not measured | worst error at most 5% or 2 ps, whichever is larger, against method (c) on grid points and dip shapes it never saw | no run | no predictor steps through the waveform side file yet |
| method (b): chain delay by the linear DC sensitivity H0 (Analysis of Power Supply Noise Induced Jitter of I/O Subsystems with Multiple Power Domains) | not built | not measured | not gated; reported beside (a) with its own error histogram | no run | no H0 predictor, report or histogram |
| H0 and its DC check against a separate pair of DC-supply runs | not built | not measured | H0 must agree with the separate pair of DC-supply runs | no run | H0 is not computed and no DC-supply pair is run |
| fault: Vmin and Vmax swapped in H0 | not built | not measured | must be caught by a value outside its tolerance | no run | H0 is not built, so there is nothing to plant the fault in |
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
