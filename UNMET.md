# Unmet

This is the project's one list of the parts of the specification that are not built yet, that were
not run, or that were run and measured outside the specification's limit (a miss, with its measured
figure). The test suite parses this table; `.ci/run` prints this file at the end of every run, after
a pass or a failure. A row leaves the list only when its part is built and passes.

| item | kind | measured | the specification's limit | run | reason |
|---|---|---|---|---|---|
| corner ff (ff_n40C_1v95) not characterised | not built | not measured | kit median at most 25% (plain), 10% (extracted); 5% or 2 ps on unseen points; playback within 2% of the rail | no run | the project sweeps only the tt corner; ff is paired with its kit Liberty (kit.corner_pairs) but no run, Liberty or waveform table is made for it |
| corner ss (ss_100C_1v60) not characterised | not built | not measured | kit median at most 25% (plain), 10% (extracted); 5% or 2 ps on unseen points; playback within 2% of the rail | no run | the project sweeps only the tt corner; ss is paired with its kit Liberty (kit.corner_pairs) but no run, Liberty or waveform table is made for it |
| the monitor study: charge-sampling supply-noise monitor (Power Supply Noise Monitor for Signal Integrity Faults) | not built | not measured | none of its own; its predictions are gated as methods (a) and (c) below | no run | no netlist of the three-stage lpflow_clkinvkapwr delay line, nor2_1 control gate, pfet_01v8/nfet_01v8 sampling switches and discharge device, hold and sampling capacitors |
| trapezoidal KAPWR dips and ground bumps synchronised to the clock edge, swept in delay, width and amplitude | not built | not measured | none of its own | no run | no stimulus generator or sweep for the monitor study |
| method (a): chain delay by stepping through the stored waveforms, indexed by the instantaneous supply | not built | not measured | worst error at most 5% or 2 ps, whichever is larger, against method (c) on grid points and dip shapes it never saw | no run | no predictor steps through the waveform side file yet |
| method (b): chain delay by the linear DC sensitivity H0 (Analysis of Power Supply Noise Induced Jitter of I/O Subsystems with Multiple Power Domains) | not built | not measured | not gated; reported beside (a) with its own error histogram | no run | no H0 predictor, report or histogram |
| method (c): chain delay by a direct transient run of the monitor | not built | not measured | the reference for methods (a) and (b) | no run | no monitor netlist to run |
| H0 and its DC check against a separate pair of DC-supply runs | not built | not measured | H0 must agree with the separate pair of DC-supply runs | no run | H0 is not computed and no DC-supply pair is run |
| dVX against Vnoise plots, one per corner | not built | not measured | none; the paper's 100 nm settings are a stimulus to report on, not a pass mark | no run | no monitor runs to plot |
| the paper's 100 nm settings (1 GHz clock, 100 mV dip 100 ps wide) tried and reported | not built | not measured | none; a stimulus to try and report on | no run | no monitor runs |
| fault: Vmin and Vmax swapped in H0 | not built | not measured | must be caught by a value outside its tolerance | no run | H0 is not built, so there is nothing to plant the fault in |
| next term: sinusoidal supply sweeps against the sinc jitter transfer function | not built | not measured | none stated | no run | the specification puts it in the next term |
| next term: period jitter with KAPWR and VPWR treated as separate domains | not built | not measured | none stated | no run | the specification puts it in the next term |
| next term: lab handouts generated from the same runs | not built | not measured | none stated | no run | the specification puts it in the next term |
| SPEF files read by OpenSTA with no error or warning | not built | not measured | OpenSTA reads every SPEF file written with no error or warning | no run | the project writes no SPEF file, so the specification's CI check of SPEF has nothing to read |
| SDF files read by OpenSTA with no error or warning | not built | not measured | OpenSTA reads every SDF file written with no error or warning | no run | the project writes no SDF file, so the specification's CI check of SDF has nothing to read |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y arc, extracted netlist, tt | miss | kit median of the absolute error: cell_rise 13.07%, rise_transition 11.10% (within: cell_fall 9.78%, fall_transition 7.39%); every other gate run on the candidate passed (unseen points worst ratio to the bound below 1, playback within 2% of the rail, timed path -0.08% and +0.24%) | kit median at most 10% (extracted) | usable-droop run --jobs 8 (default job: lpflow_clkinvkapwr_1, tt, plain and extracted, refined 13x13 grid, 5 supplies), build/report.md, 2026-12-17 | the extracted netlist's rising output is slower than the kit's tables (signed median +13.07% cell_rise, +11.10% rise_transition); the arc is left out of the published extracted Liberty, which holds the cell's pins and no timing group, and of the published side files: the extracted side file is not published (staging/ keeps the checked candidate) |
| playback receiver-output figure of sky130_fd_sc_hd__lpflow_clkinvkapwr_1 at tt (plain and extracted) | miss | plain 1.800 V: worst 4.21% of the rail; plain 1.700 V: worst 5.98%; plain 1.600 V: worst 6.58%; plain 1.500 V: worst 5.53%; plain 1.400 V: worst 3.46%; extracted 1.800 V: worst 3.89%; extracted 1.700 V: worst 4.30%; extracted 1.600 V: worst 4.09%; extracted 1.500 V: worst 2.94%; extracted 1.400 V: worst 2.11% | 2% of the rail (the playback bound, applied here to the receiver's own output; the specification's sentence judges the stored crossings) | usable-droop run --jobs 8 (default job: lpflow_clkinvkapwr_1, tt, plain and extracted, refined 13x13 grid, 5 supplies), build/report.md, 2026-12-17 | reported, not gated: the receiver (the same cell) driven by the stored waveform as a PWL source, against the receiver driven by the cell, compared at the receiver output's crossings; the receiver, loaded by the grid's smallest load, magnifies the small differences at its input. The gated figure (the stored crossings against the simulated output) is within 2% at every supply |
