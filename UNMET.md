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
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y arc, extracted netlist, tt | miss | kit median of \|error\|: cell_rise 13.07% (signed +13.07%) MISS, cell_fall 9.78% (signed -9.78%), rise_transition 11.10% (signed +11.10%) MISS, fall_transition 7.39% (signed -7.39%); every other gate run on the arc passed (unseen points worst ratio 0.272, playback stored crossings worst 0.99% of the rail, timed path +0.24%, -0.08%) | kit median at most 10% (extracted) | usable-droop run --cells all --jobs 7 (whole roster, tt, plain and extracted, refined 13x13 grid, 5 supplies; report.md of that run, started 2026-12-17T16:50; its Coverage and Summary sections are in reports/roster-tt.md) | left out of the published Liberty and side file: the extracted netlist's rising output is slower than the kit's tables (the missed tables' signed medians are positive); the open issue on the layout's diffusion-length stress (SA/SB) measures this offset |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 A->X arc, extracted netlist, tt | miss | kit median of \|error\|: cell_rise 6.45% (signed -6.45%), cell_fall 1.73% (signed +0.07%), rise_transition 11.74% (signed -11.74%) MISS, fall_transition 5.23% (signed -4.82%); every other gate run on the arc passed (unseen points worst ratio 0.227, playback stored crossings worst 0.28% of the rail, timed path -1.65%, -0.02%) | kit median at most 10% (extracted) | usable-droop run --cells all --jobs 7 (whole roster, tt, plain and extracted, refined 13x13 grid, 5 supplies; report.md of that run, started 2026-12-17T16:50; its Coverage and Summary sections are in reports/roster-tt.md) | left out of the published Liberty and side file: the extracted netlist is faster than the kit's tables (signed medians negative): it still lacks part of the kit's load or drive offset; the open issue on diffusion-length stress (SA/SB) measures the drive part |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 A->X arc, extracted netlist, tt | miss | kit median of \|error\|: cell_rise 9.79% (signed +9.66%), cell_fall 7.02% (signed +7.02%), rise_transition 19.12% (signed +19.12%) MISS, fall_transition 2.44% (signed +0.68%); every other gate run on the arc passed (unseen points worst ratio 0.195, playback stored crossings worst 0.89% of the rail, timed path +0.03%, +0.09%) | kit median at most 10% (extracted) | usable-droop run --cells all --jobs 7 (whole roster, tt, plain and extracted, refined 13x13 grid, 5 supplies; report.md of that run, started 2026-12-17T16:50; its Coverage and Summary sections are in reports/roster-tt.md) | left out of the published Liberty and side file: the extracted netlist's rising output is slower than the kit's tables (the missed tables' signed medians are positive); the open issue on the layout's diffusion-length stress (SA/SB) measures this offset |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 SLEEP->X arc, extracted netlist, tt | miss | kit median of \|error\|: cell_rise 12.64% (signed +12.64%) MISS, cell_fall 1.71% (signed +1.40%), rise_transition 18.70% (signed +18.70%) MISS, fall_transition 1.67% (signed +1.67%); every other gate run on the arc passed (unseen points worst ratio 0.380, playback stored crossings worst 0.65% of the rail, timed path -1.46%, +0.36%) | kit median at most 10% (extracted) | usable-droop run --cells all --jobs 7 (whole roster, tt, plain and extracted, refined 13x13 grid, 5 supplies; report.md of that run, started 2026-12-17T16:50; its Coverage and Summary sections are in reports/roster-tt.md) | left out of the published Liberty and side file: the extracted netlist's rising output is slower than the kit's tables (the missed tables' signed medians are positive); the open issue on the layout's diffusion-length stress (SA/SB) measures this offset |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 A->X arc, extracted netlist, tt | miss | kit median of \|error\|: cell_rise 6.95% (signed +4.59%), cell_fall 9.25% (signed +9.25%), rise_transition 16.16% (signed +16.16%) MISS, fall_transition 4.98% (signed +2.63%); every other gate run on the arc passed (unseen points worst ratio 0.236, playback stored crossings worst 0.63% of the rail, timed path -1.27%, +0.81%) | kit median at most 10% (extracted) | usable-droop run --cells all --jobs 7 (whole roster, tt, plain and extracted, refined 13x13 grid, 5 supplies; report.md of that run, started 2026-12-17T16:50; its Coverage and Summary sections are in reports/roster-tt.md) | left out of the published Liberty and side file: the extracted netlist's rising output is slower than the kit's tables (the missed tables' signed medians are positive); the open issue on the layout's diffusion-length stress (SA/SB) measures this offset |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 SLEEP->X arc, extracted netlist, tt | miss | kit median of \|error\|: cell_rise 6.63% (signed +6.63%), cell_fall 5.51% (signed +5.51%), rise_transition 16.44% (signed +16.44%) MISS, fall_transition 4.46% (signed +3.21%); every other gate run on the arc passed (unseen points worst ratio 0.258, playback stored crossings worst 0.87% of the rail, timed path -1.28%, +0.56%) | kit median at most 10% (extracted) | usable-droop run --cells all --jobs 7 (whole roster, tt, plain and extracted, refined 13x13 grid, 5 supplies; report.md of that run, started 2026-12-17T16:50; its Coverage and Summary sections are in reports/roster-tt.md) | left out of the published Liberty and side file: the extracted netlist's rising output is slower than the kit's tables (the missed tables' signed medians are positive); the open issue on the layout's diffusion-length stress (SA/SB) measures this offset |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 A->X arc, plain netlist, tt | miss | kit median of \|error\|: cell_rise 28.45% (signed -28.45%) MISS, cell_fall 14.61% (signed -14.61%), rise_transition 37.70% (signed -37.70%) MISS, fall_transition 34.82% (signed -34.82%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.107, playback stored crossings worst 0.32% of the rail, timed path -0.83%, -0.30%) | kit median at most 25% (plain) | usable-droop run --cells all --jobs 7 (whole roster, tt, plain and extracted, refined 13x13 grid, 5 supplies; report.md of that run, started 2026-12-17T16:50; its Coverage and Summary sections are in reports/roster-tt.md) | left out of the published Liberty and side file: the plain netlist is faster than the kit's tables (signed medians negative on every missed table): it has none of the cell's wiring capacitance, which for this 16x cell is large; the extracted netlist comes closer but still misses |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 SLEEP->X arc, plain netlist, tt | miss | kit median of \|error\|: cell_rise 27.56% (signed -27.56%) MISS, cell_fall 26.45% (signed -26.45%) MISS, rise_transition 37.64% (signed -37.64%) MISS, fall_transition 35.30% (signed -35.30%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.148, playback stored crossings worst 0.59% of the rail, timed path -0.57%, -0.28%) | kit median at most 25% (plain) | usable-droop run --cells all --jobs 7 (whole roster, tt, plain and extracted, refined 13x13 grid, 5 supplies; report.md of that run, started 2026-12-17T16:50; its Coverage and Summary sections are in reports/roster-tt.md) | left out of the published Liberty and side file: the plain netlist is faster than the kit's tables (signed medians negative on every missed table): it has none of the cell's wiring capacitance, which for this 16x cell is large; the extracted netlist comes closer but still misses |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 A->X arc, extracted netlist, tt | miss | kit median of \|error\|: cell_rise 13.28% (signed -13.28%) MISS, cell_fall 6.44% (signed +5.41%), rise_transition 23.52% (signed -23.52%) MISS, fall_transition 17.59% (signed -17.59%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.172, playback stored crossings worst 0.25% of the rail, timed path -0.68%, -0.27%) | kit median at most 10% (extracted) | usable-droop run --cells all --jobs 7 (whole roster, tt, plain and extracted, refined 13x13 grid, 5 supplies; report.md of that run, started 2026-12-17T16:50; its Coverage and Summary sections are in reports/roster-tt.md) | left out of the published Liberty and side file: the extracted netlist is faster than the kit's tables (signed medians negative): it still lacks part of the kit's load or drive offset; the open issue on diffusion-length stress (SA/SB) measures the drive part |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 SLEEP->X arc, extracted netlist, tt | miss | kit median of \|error\|: cell_rise 16.04% (signed -16.04%) MISS, cell_fall 9.34% (signed -9.34%), rise_transition 23.44% (signed -23.44%) MISS, fall_transition 18.42% (signed -18.42%) MISS; every other gate run on the arc passed (unseen points worst ratio 0.186, playback stored crossings worst 0.84% of the rail, timed path -0.88%, -0.40%) | kit median at most 10% (extracted) | usable-droop run --cells all --jobs 7 (whole roster, tt, plain and extracted, refined 13x13 grid, 5 supplies; report.md of that run, started 2026-12-17T16:50; its Coverage and Summary sections are in reports/roster-tt.md) | left out of the published Liberty and side file: the extracted netlist is faster than the kit's tables (signed medians negative): it still lacks part of the kit's load or drive offset; the open issue on diffusion-length stress (SA/SB) measures the drive part |
| sky130_fd_sc_hd__nor2_1 A->Y arc, extracted netlist, tt | miss | kit median of \|error\|: cell_rise 18.09% (signed +18.09%) MISS, cell_fall 1.60% (signed -1.60%), rise_transition 24.50% (signed +24.50%) MISS, fall_transition 0.36% (signed -0.07%); every other gate run on the arc passed (unseen points worst ratio 0.393, playback stored crossings worst 0.70% of the rail, timed path -1.17%, +0.50%) | kit median at most 10% (extracted) | usable-droop run --cells all --jobs 7 (whole roster, tt, plain and extracted, refined 13x13 grid, 5 supplies; report.md of that run, started 2026-12-17T16:50; its Coverage and Summary sections are in reports/roster-tt.md) | left out of the published Liberty and side file: the extracted netlist's rising output is slower than the kit's tables (the missed tables' signed medians are positive); the open issue on the layout's diffusion-length stress (SA/SB) measures this offset |
| sky130_fd_sc_hd__nor2_1 B->Y arc, extracted netlist, tt | miss | kit median of \|error\|: cell_rise 22.97% (signed +22.97%) MISS, cell_fall 0.49% (signed -0.36%), rise_transition 24.38% (signed +24.38%) MISS, fall_transition 1.05% (signed +0.93%); every other gate run on the arc passed (unseen points worst ratio 0.564, playback stored crossings worst 1.11% of the rail, timed path +0.91%, +1.33%) | kit median at most 10% (extracted) | usable-droop run --cells all --jobs 7 (whole roster, tt, plain and extracted, refined 13x13 grid, 5 supplies; report.md of that run, started 2026-12-17T16:50; its Coverage and Summary sections are in reports/roster-tt.md) | left out of the published Liberty and side file: the extracted netlist's rising output is slower than the kit's tables (the missed tables' signed medians are positive); the open issue on the layout's diffusion-length stress (SA/SB) measures this offset |
| playback receiver-output figure of the roster cells at tt (plain and extracted) | miss | worst over the five supplies, per cell and netlist: lpflow_clkinvkapwr_1 plain 6.58%; lpflow_clkinvkapwr_1 extracted 4.30%; lpflow_clkinvkapwr_4 plain 6.80%; lpflow_clkinvkapwr_4 extracted 4.37%; lpflow_clkbufkapwr_2 plain 15.59%; lpflow_clkbufkapwr_2 extracted 15.99%; lpflow_clkbufkapwr_8 plain 26.49%; lpflow_clkbufkapwr_8 extracted 20.85%; lpflow_isobufsrc_1 plain 23.42%; lpflow_isobufsrc_1 extracted 17.40%; lpflow_inputiso1p_1 plain 17.05%; lpflow_inputiso1p_1 extracted 13.59%; lpflow_isobufsrckapwr_16 plain 14.17%; lpflow_isobufsrckapwr_16 extracted 11.48%; nor2_1 plain 6.45%; nor2_1 extracted 4.26% | 2% of the rail (the playback bound, applied here to the receiver's own output; the specification's sentence judges the stored crossings) | usable-droop run --cells all --jobs 7 (whole roster, tt, plain and extracted, refined 13x13 grid, 5 supplies; report.md of that run, started 2026-12-17T16:50; its Coverage and Summary sections are in reports/roster-tt.md) | reported, not gated: the receiver (the same cell) driven by the stored waveform as a PWL source, against the receiver driven by the cell, compared at the receiver output's crossings; the receiver magnifies the small differences at its input, most for the buffers (two stages). The gated figure (the stored crossings against the simulated output) is within 2% everywhere: worst 1.27% of the rail |
| independent estimate of dVX (the delay line's delay change by method c on the line alone, times CX's charging rate) against the monitor's dVX, full sweep at tt, ff and ss | miss | points outside a factor of 2 or of the wrong sign, of those judged (\|dVX\| of 5 mV or more; dVX read at the end of the sampling window): tt 20 of 83, ff 13 of 75, ss 15 of 112. Bump-only runs (start 0, 100 ps) at every amplitude: estimate/measured 0.410 to 0.458 (tt), 0.370 to 0.390 (ff), 0.181 to 0.265 (ss). Dip+bump runs: tt.both.s+100 at 150 and 200 mV, every width (2.253, 2.442: the noise arrives as the window closes); tt.both.s-50.w25.a200 (0.336), tt.both.s+0.w25.a75 to .a200 (-0.083 to -0.490), tt.both.s+0.w50.a25 (0.497); ff.both.s-50.w25.a200 (0.336), ff.both.s+0.w25.a25 to .a200 (0.395 to 0.418); ss.both.s-50.w25.a150 and .a200 (0.403, 0.410), ss.both.s-50.w100.a75 and .a100 (-0.344, -0.513), ss.both.s+0.w50.a50 to .a150 (0.005 to -0.143), ss.both.s+50.w25.a200 (0.476). Every other judged point is within the factor: dip+bump 0.502 to 1.395, dip only 0.97 to 1.03 | none of the specification's own; the issue's check fails on a factor of 2 or a wrong sign | usable-droop monitor --out /work/runs/study-full --jobs 6 (the full study: 5 starts x 4 widths x 6 amplitudes and the dip-only and bump-only runs at tt, ff and ss; started 2026-12-17T21:31:21; its dvx_check.csv; reports/study-full.md) | listed, not gating CI (the CI sample, the paper's dip+bump setting at tt and ss, passes: tests/test_study_job.py). Bump: the chain case's input is referenced to the global ground (the chain convention), while in the monitor the NOR's output, which drives the line, has its low level on the bumped VGND; with the line's input source referenced to VGND instead (a copy of the line's deck with VIN's reference node changed from 0 to vgnd by sed, run in ngspice; tt, 100 mV bump) the line's output moved 8.0 ps against 3.9 ps by the chain convention, and the monitor's window from the NOR's output moved 7.6 ps. Narrow, early or late dips: dVX of 5 to 9 mV at the window's end with a line delay change that does not match it, from noise that ends before the line switches (VY recharged through MP1 before the edge), that falls on the NOR only, or that arrives as MP2 opens (the estimate's constant rate then overstates the charge); not measured further. The point-by-point figures of this row were read from the run's dvx_check.csv |
| quiet chain tt.isobufsrckapwr16 (lpflow_clkbufkapwr_2 then lpflow_isobufsrckapwr_16) not timed by OpenSTA | not run | method (c) gives its delay (0.2878 ns, rise to rise); OpenSTA has no arc to time | 10% over whole timed paths | usable-droop monitor --sample ci (tests/test_study_job.py), and the full study of 2026-12-17T21:31:21 | the project has no tt Liberty of lpflow_isobufsrckapwr_16 from its plain netlist (libs/): both its arcs missed the kit gate (rows above), and a cell with no arc left is not written; the case stays in tests/cases/study/quiet_chains.json and is timed when the cell's arcs pass |
