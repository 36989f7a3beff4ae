# Roster at ss and at the kit's lower ss supply: kit medians, unseen-point ratios, H0

Made by `usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss`, started 2026-12-18T12:37:27+00:00, with commit 8589840 and ss added to project.toml [build] corners_built (as landed with this file), on the project's 8-core machine pinned to 6 cores; its sweep units were read back from two earlier runs of the same command into the same folder (10:49 and 09:44 that day, with the issue-9 code of then: the same decks, so the same unit digests), which had stopped on a check that could not run (a `meas ... at=` the transient's last time point: decks.before_end). Its full report.md and summary.json are bulk results and not committed.

Verdict line: PARTIAL: published 5 of 48 arcs (lpflow_clkinvkapwr_1 A->Y (plain, ss); lpflow_clkinvkapwr_4 A->Y (plain, ss); lpflow_clkinvkapwr_4 A->Y (plain, ss_100C_1v40); lpflow_isobufsrc_1 SLEEP->X (plain, ss); lpflow_isobufsrc_1 SLEEP->X (plain, ss_100C_1v40)); ... (43 arcs left out: every one for the kit gate; one of them, nor2_1 B->Y plain at ss, also missed the unseen-point gate: UNMET.md lists each).

Sweep: 144 units (144 read back from an earlier run), 48672 transients (0 unit re-runs), 13.1 s wall on 6 workers; ngspice CPU of the runs behind these results (read-back units included, as they ran) 7286.8 s, ngspice's own transient analysis time (its rusage figure, a wall-clock time, not CPU) 11517.8 s, 96.9% of the runs' wall time; peak memory of one ngspice run 109 MiB (GNU time). Each arc was probed first (the grid's corners at the nominal and the lowest supply, to fit its windows and steps): 72 probe units (72 read back), 1006 transients, 303.6 ngspice CPU s, not counted above. The checks of each cell started when its units had ended, in the same pool, and ended 3523.9 s after the sweep. Whole job 3542.9 s; output folder 263.0 MiB.

Checks (each check's wall time, summed over its steps, which overlap when several cells are checked at once; and the CPU of its ngspice runs, from wait4; the library reads' OpenSTA and Yosys runs are not counted): kit 852.7 s wall, 0.0 s CPU (32 steps); library 11.6 s wall, 0.0 s CPU (32 steps); unseen 59122.5 s wall, 15649.5 s CPU (32 steps); timed_path 12704.9 s wall, 305.8 s CPU (48 steps); playback 2825.1 s wall, 3787.2 s CPU (16 steps).

Whole job 3542.9 s.

Side file (the corner's own, 5 supplies 1.6 to 1.2 V): worst ratio to the unseen-point bound over every cell, kind, arc and supply interval 0.717.

## Every cell, arc, library and netlist kind

From `usable-droop run --corner ss --cells all --jobs 6 --out /work/runs/roster-ss`, started 2026-12-18T12:37:27+00:00.

| cell | arc | library | netlist | kit median: cell_rise / cell_fall / rise_transition / fall_transition | worst unseen ratio | in library |
|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr_1 | A->Y | ss | plain | 4.96% / 22.37% / 6.86% / 20.30% | 0.350 | yes |
| lpflow_clkinvkapwr_1 | A->Y | ss_100C_1v40 | plain | 5.03% / 25.51% miss / 5.71% / 24.78% | 0.432 | no |
| lpflow_clkinvkapwr_1 | A->Y | ss | extracted | 6.51% / 14.14% miss / 6.50% / 13.95% miss | 0.382 | no |
| lpflow_clkinvkapwr_1 | A->Y | ss_100C_1v40 | extracted | 5.15% / 16.48% miss / 5.77% / 17.28% miss | 0.466 | no |
| lpflow_clkinvkapwr_4 | A->Y | ss | plain | 16.81% / 19.99% / 18.42% / 15.47% | 0.450 | yes |
| lpflow_clkinvkapwr_4 | A->Y | ss_100C_1v40 | plain | 16.47% / 18.48% / 16.60% / 16.69% | 0.519 | yes |
| lpflow_clkinvkapwr_4 | A->Y | ss | extracted | 9.19% / 11.55% miss / 13.57% miss / 8.24% | 0.411 | no |
| lpflow_clkinvkapwr_4 | A->Y | ss_100C_1v40 | extracted | 8.86% / 13.96% miss / 13.83% miss / 11.49% miss | 0.511 | no |
| lpflow_clkbufkapwr_2 | A->X | ss | plain | 26.81% miss / 14.48% / 16.87% / 17.56% | 0.254 | no |
| lpflow_clkbufkapwr_2 | A->X | ss_100C_1v40 | plain | 25.36% miss / 16.57% / 13.30% / 17.94% | 0.287 | no |
| lpflow_clkbufkapwr_2 | A->X | ss | extracted | 14.99% miss / 8.99% / 15.61% miss / 10.64% miss | 0.210 | no |
| lpflow_clkbufkapwr_2 | A->X | ss_100C_1v40 | extracted | 15.04% miss / 11.45% miss / 14.85% miss / 13.42% miss | 0.367 | no |
| lpflow_clkbufkapwr_8 | A->X | ss | plain | 27.44% miss / 15.75% / 26.81% miss / 18.54% | 0.301 | no |
| lpflow_clkbufkapwr_8 | A->X | ss_100C_1v40 | plain | 26.06% miss / 16.61% / 26.32% miss / 19.03% | 0.276 | no |
| lpflow_clkbufkapwr_8 | A->X | ss | extracted | 16.48% miss / 12.33% miss / 19.08% miss / 12.69% miss | 0.354 | no |
| lpflow_clkbufkapwr_8 | A->X | ss_100C_1v40 | extracted | 16.96% miss / 13.53% miss / 18.68% miss / 13.92% miss | 0.429 | no |
| lpflow_isobufsrc_1 | A->X | ss | plain | 21.91% / 24.06% / 7.35% / 26.12% miss | 0.327 | no |
| lpflow_isobufsrc_1 | SLEEP->X | ss | plain | 5.11% / 23.91% / 7.55% / 18.54% | 0.640 | yes |
| lpflow_isobufsrc_1 | A->X | ss_100C_1v40 | plain | 18.49% / 27.19% miss / 4.63% / 29.70% miss | 0.334 | no |
| lpflow_isobufsrc_1 | SLEEP->X | ss_100C_1v40 | plain | 3.78% / 24.56% / 4.91% / 22.74% | 0.517 | yes |
| lpflow_isobufsrc_1 | A->X | ss | extracted | 9.53% / 13.38% miss / 5.70% / 16.77% miss | 0.239 | no |
| lpflow_isobufsrc_1 | SLEEP->X | ss | extracted | 7.01% / 13.49% miss / 6.07% / 10.78% miss | 0.324 | no |
| lpflow_isobufsrc_1 | A->X | ss_100C_1v40 | extracted | 10.02% miss / 15.80% miss / 6.67% / 20.53% miss | 0.541 | no |
| lpflow_isobufsrc_1 | SLEEP->X | ss_100C_1v40 | extracted | 7.04% / 17.62% miss / 5.94% / 17.01% miss | 0.351 | no |
| lpflow_inputiso1p_1 | A->X | ss | plain | 23.24% / 25.78% miss / 6.53% / 27.87% miss | 0.480 | no |
| lpflow_inputiso1p_1 | SLEEP->X | ss | plain | 20.84% / 26.97% miss / 6.49% / 27.94% miss | 0.342 | no |
| lpflow_inputiso1p_1 | A->X | ss_100C_1v40 | plain | 19.62% / 30.13% miss / 3.93% / 31.93% miss | 0.347 | no |
| lpflow_inputiso1p_1 | SLEEP->X | ss_100C_1v40 | plain | 17.60% / 30.43% miss / 3.96% / 31.96% miss | 0.326 | no |
| lpflow_inputiso1p_1 | A->X | ss | extracted | 11.00% miss / 14.55% miss / 8.28% / 17.06% miss | 0.327 | no |
| lpflow_inputiso1p_1 | SLEEP->X | ss | extracted | 9.95% / 14.95% miss / 8.41% / 17.14% miss | 0.264 | no |
| lpflow_inputiso1p_1 | A->X | ss_100C_1v40 | extracted | 11.33% miss / 17.28% miss / 8.20% / 21.68% miss | 0.618 | no |
| lpflow_inputiso1p_1 | SLEEP->X | ss_100C_1v40 | extracted | 10.29% miss / 17.36% miss / 8.35% / 21.34% miss | 0.428 | no |
| lpflow_isobufsrckapwr_16 | A->X | ss | plain | 39.37% miss / 24.91% / 41.29% miss / 37.97% miss | 0.192 | no |
| lpflow_isobufsrckapwr_16 | SLEEP->X | ss | plain | 33.11% miss / 36.96% miss / 39.76% miss / 38.35% miss | 0.244 | no |
| lpflow_isobufsrckapwr_16 | A->X | ss_100C_1v40 | plain | 38.96% miss / 25.02% miss / 39.55% miss / 37.33% miss | 0.240 | no |
| lpflow_isobufsrckapwr_16 | SLEEP->X | ss_100C_1v40 | plain | 32.21% miss / 35.53% miss / 34.73% miss / 37.55% miss | 0.303 | no |
| lpflow_isobufsrckapwr_16 | A->X | ss | extracted | 23.81% miss / 17.81% miss / 28.24% miss / 25.06% miss | 0.151 | no |
| lpflow_isobufsrckapwr_16 | SLEEP->X | ss | extracted | 22.89% miss / 25.37% miss / 28.24% miss / 25.48% miss | 0.205 | no |
| lpflow_isobufsrckapwr_16 | A->X | ss_100C_1v40 | extracted | 24.40% miss / 17.91% miss / 26.59% miss / 25.20% miss | 0.203 | no |
| lpflow_isobufsrckapwr_16 | SLEEP->X | ss_100C_1v40 | extracted | 22.30% miss / 25.07% miss / 26.56% miss / 25.66% miss | 0.255 | no |
| nor2_1 | A->Y | ss | plain | 6.16% / 25.87% miss / 6.17% / 20.58% | 0.647 | no |
| nor2_1 | B->Y | ss | plain | 6.36% / 25.85% miss / 6.06% / 20.43% | 1.817 | no |
| nor2_1 | A->Y | ss_100C_1v40 | plain | 7.95% / 27.26% miss / 7.86% / 26.10% miss | 0.519 | no |
| nor2_1 | B->Y | ss_100C_1v40 | plain | 8.26% / 27.50% miss / 8.04% / 24.01% | 0.936 | no |
| nor2_1 | A->Y | ss | extracted | 4.36% / 15.01% miss / 3.43% / 12.52% miss | 0.310 | no |
| nor2_1 | B->Y | ss | extracted | 3.81% / 14.65% miss / 3.57% / 9.15% | 0.351 | no |
| nor2_1 | A->Y | ss_100C_1v40 | extracted | 4.58% / 19.08% miss / 3.57% / 19.52% miss | 0.358 | no |
| nor2_1 | B->Y | ss_100C_1v40 | extracted | 4.09% / 18.95% miss / 4.09% / 16.73% miss | 0.374 | no |

H0 between the nominal and each lower supply, median over the lower kit file's points (ns/V):

| cell | netlist | arc | table | supplies (V) | project | kit | project / kit |
|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr_1 | plain | A->Y | cell_rise | 1.6 to 1.4 | 0.6199 | 0.5962 | 1.040 |
| lpflow_clkinvkapwr_1 | plain | A->Y | cell_fall | 1.6 to 1.4 | 0.5878 | 0.7356 | 0.799 |
| lpflow_clkinvkapwr_1 | extracted | A->Y | cell_rise | 1.6 to 1.4 | 0.5626 | 0.5962 | 0.944 |
| lpflow_clkinvkapwr_1 | extracted | A->Y | cell_fall | 1.6 to 1.4 | 0.6351 | 0.7356 | 0.863 |
| lpflow_clkinvkapwr_4 | plain | A->Y | cell_rise | 1.6 to 1.4 | 0.5083 | 0.6229 | 0.816 |
| lpflow_clkinvkapwr_4 | plain | A->Y | cell_fall | 1.6 to 1.4 | 0.4332 | 0.5994 | 0.723 |
| lpflow_clkinvkapwr_4 | extracted | A->Y | cell_rise | 1.6 to 1.4 | 0.5213 | 0.6229 | 0.837 |
| lpflow_clkinvkapwr_4 | extracted | A->Y | cell_fall | 1.6 to 1.4 | 0.4543 | 0.5994 | 0.758 |
| lpflow_clkbufkapwr_2 | plain | A->X | cell_rise | 1.6 to 1.4 | 0.7291 | 0.8980 | 0.812 |
| lpflow_clkbufkapwr_2 | plain | A->X | cell_fall | 1.6 to 1.4 | 0.6125 | 0.8766 | 0.699 |
| lpflow_clkbufkapwr_2 | extracted | A->X | cell_rise | 1.6 to 1.4 | 0.7816 | 0.8980 | 0.870 |
| lpflow_clkbufkapwr_2 | extracted | A->X | cell_fall | 1.6 to 1.4 | 0.6902 | 0.8766 | 0.787 |
| lpflow_clkbufkapwr_8 | plain | A->X | cell_rise | 1.6 to 1.4 | 0.6336 | 0.8965 | 0.707 |
| lpflow_clkbufkapwr_8 | plain | A->X | cell_fall | 1.6 to 1.4 | 0.5389 | 0.7609 | 0.708 |
| lpflow_clkbufkapwr_8 | extracted | A->X | cell_rise | 1.6 to 1.4 | 0.7108 | 0.8965 | 0.793 |
| lpflow_clkbufkapwr_8 | extracted | A->X | cell_fall | 1.6 to 1.4 | 0.5998 | 0.7609 | 0.788 |
| lpflow_isobufsrc_1 | plain | A->X | cell_rise | 1.6 to 1.4 | 0.8853 | 1.0061 | 0.880 |
| lpflow_isobufsrc_1 | plain | A->X | cell_fall | 1.6 to 1.4 | 0.4858 | 0.8775 | 0.554 |
| lpflow_isobufsrc_1 | plain | SLEEP->X | cell_rise | 1.6 to 1.4 | 0.8078 | 0.8730 | 0.925 |
| lpflow_isobufsrc_1 | plain | SLEEP->X | cell_fall | 1.6 to 1.4 | 0.2232 | 0.3624 | 0.616 |
| lpflow_isobufsrc_1 | extracted | A->X | cell_rise | 1.6 to 1.4 | 0.8982 | 1.0061 | 0.893 |
| lpflow_isobufsrc_1 | extracted | A->X | cell_fall | 1.6 to 1.4 | 0.6283 | 0.8775 | 0.716 |
| lpflow_isobufsrc_1 | extracted | SLEEP->X | cell_rise | 1.6 to 1.4 | 0.7830 | 0.8730 | 0.897 |
| lpflow_isobufsrc_1 | extracted | SLEEP->X | cell_fall | 1.6 to 1.4 | 0.2449 | 0.3624 | 0.676 |
| lpflow_inputiso1p_1 | plain | A->X | cell_rise | 1.6 to 1.4 | 0.7456 | 0.8884 | 0.839 |
| lpflow_inputiso1p_1 | plain | A->X | cell_fall | 1.6 to 1.4 | 0.9818 | 1.4510 | 0.677 |
| lpflow_inputiso1p_1 | plain | SLEEP->X | cell_rise | 1.6 to 1.4 | 0.7373 | 0.8756 | 0.842 |
| lpflow_inputiso1p_1 | plain | SLEEP->X | cell_fall | 1.6 to 1.4 | 1.0637 | 1.5981 | 0.666 |
| lpflow_inputiso1p_1 | extracted | A->X | cell_rise | 1.6 to 1.4 | 0.7917 | 0.8884 | 0.891 |
| lpflow_inputiso1p_1 | extracted | A->X | cell_fall | 1.6 to 1.4 | 1.1396 | 1.4510 | 0.785 |
| lpflow_inputiso1p_1 | extracted | SLEEP->X | cell_rise | 1.6 to 1.4 | 0.7797 | 0.8756 | 0.890 |
| lpflow_inputiso1p_1 | extracted | SLEEP->X | cell_fall | 1.6 to 1.4 | 1.3178 | 1.5981 | 0.825 |
| lpflow_isobufsrckapwr_16 | plain | A->X | cell_rise | 1.6 to 1.4 | 0.8965 | 1.5373 | 0.583 |
| lpflow_isobufsrckapwr_16 | plain | A->X | cell_fall | 1.6 to 1.4 | 0.8264 | 1.1872 | 0.696 |
| lpflow_isobufsrckapwr_16 | plain | SLEEP->X | cell_rise | 1.6 to 1.4 | 0.8560 | 1.4059 | 0.609 |
| lpflow_isobufsrckapwr_16 | plain | SLEEP->X | cell_fall | 1.6 to 1.4 | 0.5350 | 0.8570 | 0.624 |
| lpflow_isobufsrckapwr_16 | extracted | A->X | cell_rise | 1.6 to 1.4 | 1.1407 | 1.5373 | 0.742 |
| lpflow_isobufsrckapwr_16 | extracted | A->X | cell_fall | 1.6 to 1.4 | 0.9276 | 1.1872 | 0.781 |
| lpflow_isobufsrckapwr_16 | extracted | SLEEP->X | cell_rise | 1.6 to 1.4 | 1.0751 | 1.4059 | 0.765 |
| lpflow_isobufsrckapwr_16 | extracted | SLEEP->X | cell_fall | 1.6 to 1.4 | 0.6250 | 0.8570 | 0.729 |
| nor2_1 | plain | A->Y | cell_rise | 1.6 to 1.4 | 0.8120 | 0.8598 | 0.944 |
| nor2_1 | plain | A->Y | cell_fall | 1.6 to 1.4 | 0.2263 | 0.4014 | 0.564 |
| nor2_1 | plain | B->Y | cell_rise | 1.6 to 1.4 | 0.7334 | 0.7808 | 0.939 |
| nor2_1 | plain | B->Y | cell_fall | 1.6 to 1.4 | 0.2270 | 0.3871 | 0.587 |
| nor2_1 | extracted | A->Y | cell_rise | 1.6 to 1.4 | 0.7678 | 0.8598 | 0.893 |
| nor2_1 | extracted | A->Y | cell_fall | 1.6 to 1.4 | 0.2606 | 0.4014 | 0.649 |
| nor2_1 | extracted | B->Y | cell_rise | 1.6 to 1.4 | 0.6813 | 0.7808 | 0.873 |
| nor2_1 | extracted | B->Y | cell_fall | 1.6 to 1.4 | 0.2538 | 0.3871 | 0.656 |
