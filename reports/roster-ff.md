# Roster at ff and at the kit's lower ff supplies: kit medians, unseen-point ratios, H0

Made by `usable-droop run --corner ff --cells all --jobs 6 --out /work/runs/roster-ff`, started 2026-12-18T08:58:21+00:00, with the issue-9 code of that morning (commit 7a44d79 of its working branch: the same source as 4aab8e0 on main but for the later SIGTERM handling of the command line), on the project's 8-core machine pinned to 6 cores, sharing them for its last 80 minutes with a run at ss; its full report.md and summary.json are bulk results and not committed.

Verdict line: PARTIAL: published 33 of 96 arcs (lpflow_clkinvkapwr_1 A->Y (plain, ff); 63 arcs left out, every one for the kit gate alone (every other gate, on every arc of every library: unseen points, the side file in each supply interval, playback, the library reads and the timed paths, passed).

Sweep: 192 units (0 read back from an earlier run), 64896 transients (0 unit re-runs), 1643.8 s wall on 6 workers; ngspice CPU of the runs behind these results (read-back units included, as they ran) 8977.8 s, ngspice's own transient analysis time (its rusage figure, a wall-clock time, not CPU) 8828.2 s, 96.3% of the runs' wall time; peak memory of one ngspice run 85 MiB (GNU time). Each arc was probed first (the grid's corners at the nominal and the lowest supply, to fit its windows and steps): 120 probe units (0 read back), 1414 transients, 307.9 ngspice CPU s, not counted above. The checks of each cell started when its units had ended, in the same pool, and ended 5799.9 s after the sweep. Whole job 7450.6 s; output folder 421.5 MiB.

Checks (each check's wall time, summed over its steps, which overlap when several cells are checked at once; and the CPU of its ngspice runs, from wait4; the library reads' OpenSTA and Yosys runs are not counted): kit 47.1 s wall, 0.0 s CPU (64 steps); library 15.0 s wall, 0.0 s CPU (64 steps); unseen 227956.1 s wall, 21753.4 s CPU (64 steps); timed_path 82447.0 s wall, 372.0 s CPU (96 steps); playback 3328.9 s wall, 2872.6 s CPU (16 steps).

Side file (the corner's own, 5 supplies 1.95 to 1.55 V): worst ratio to the unseen-point bound over every cell, kind, arc and supply interval 0.338.

## Every cell, arc, library and netlist kind

From `usable-droop run --corner ff --cells all --jobs 6 --out /work/runs/roster-ff`, started 2026-12-18T08:58:21+00:00.

| cell | arc | library | netlist | kit median: cell_rise / cell_fall / rise_transition / fall_transition | worst unseen ratio | in library |
|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr_1 | A->Y | ff | plain | 16.22% / 10.84% / 12.37% / 9.84% | 0.619 | yes |
| lpflow_clkinvkapwr_1 | A->Y | ff_n40C_1v76 | plain | 15.33% / 10.18% / 12.41% / 9.89% | 0.675 | yes |
| lpflow_clkinvkapwr_1 | A->Y | ff_n40C_1v65 | plain | 15.04% / 8.58% / 14.01% / 9.39% | 0.590 | yes |
| lpflow_clkinvkapwr_1 | A->Y | ff_n40C_1v56 | plain | 14.82% / 8.32% / 12.53% / 9.39% | 0.391 | yes |
| lpflow_clkinvkapwr_1 | A->Y | ff | extracted | 9.10% / 3.60% / 13.66% miss / 3.59% | 0.359 | no |
| lpflow_clkinvkapwr_1 | A->Y | ff_n40C_1v76 | extracted | 10.02% miss / 3.02% / 13.66% miss / 3.33% | 0.294 | no |
| lpflow_clkinvkapwr_1 | A->Y | ff_n40C_1v65 | extracted | 10.89% miss / 2.53% / 14.31% miss / 2.59% | 0.260 | no |
| lpflow_clkinvkapwr_1 | A->Y | ff_n40C_1v56 | extracted | 10.54% miss / 1.78% / 14.52% miss / 1.97% | 0.256 | no |
| lpflow_clkinvkapwr_4 | A->Y | ff | plain | 13.15% / 9.60% / 9.27% / 11.41% | 0.910 | yes |
| lpflow_clkinvkapwr_4 | A->Y | ff_n40C_1v76 | plain | 10.24% / 9.03% / 9.30% / 11.00% | 0.939 | yes |
| lpflow_clkinvkapwr_4 | A->Y | ff_n40C_1v65 | plain | 8.68% / 8.42% / 8.94% / 10.85% | 0.823 | yes |
| lpflow_clkinvkapwr_4 | A->Y | ff_n40C_1v56 | plain | 7.74% / 7.49% / 8.23% / 10.58% | 0.547 | yes |
| lpflow_clkinvkapwr_4 | A->Y | ff | extracted | 5.70% / 6.89% / 13.20% miss / 6.64% | 0.802 | no |
| lpflow_clkinvkapwr_4 | A->Y | ff_n40C_1v76 | extracted | 4.35% / 5.92% / 11.12% miss / 6.37% | 0.594 | no |
| lpflow_clkinvkapwr_4 | A->Y | ff_n40C_1v65 | extracted | 2.54% / 5.09% / 10.04% miss / 6.06% | 0.482 | no |
| lpflow_clkinvkapwr_4 | A->Y | ff_n40C_1v56 | extracted | 2.44% / 4.57% / 9.60% / 5.82% | 0.310 | yes |
| lpflow_clkbufkapwr_2 | A->X | ff | plain | 18.08% / 2.91% / 15.44% / 10.43% | 0.390 | yes |
| lpflow_clkbufkapwr_2 | A->X | ff_n40C_1v76 | plain | 14.77% / 3.30% / 14.84% / 10.39% | 0.248 | yes |
| lpflow_clkbufkapwr_2 | A->X | ff_n40C_1v65 | plain | 11.55% / 3.42% / 14.71% / 10.27% | 0.199 | yes |
| lpflow_clkbufkapwr_2 | A->X | ff_n40C_1v56 | plain | 10.91% / 3.30% / 15.02% / 9.75% | 0.162 | yes |
| lpflow_clkbufkapwr_2 | A->X | ff | extracted | 14.33% miss / 5.88% / 12.51% miss / 4.22% | 0.210 | no |
| lpflow_clkbufkapwr_2 | A->X | ff_n40C_1v76 | extracted | 12.11% miss / 7.01% / 11.30% miss / 3.28% | 0.181 | no |
| lpflow_clkbufkapwr_2 | A->X | ff_n40C_1v65 | extracted | 10.71% miss / 7.11% / 11.08% miss / 2.37% | 0.157 | no |
| lpflow_clkbufkapwr_2 | A->X | ff_n40C_1v56 | extracted | 10.10% miss / 7.06% / 11.19% miss / 2.16% | 0.179 | no |
| lpflow_clkbufkapwr_8 | A->X | ff | plain | 9.43% / 3.35% / 9.97% / 14.84% | 0.263 | yes |
| lpflow_clkbufkapwr_8 | A->X | ff_n40C_1v76 | plain | 7.56% / 2.39% / 11.82% / 15.20% | 0.217 | yes |
| lpflow_clkbufkapwr_8 | A->X | ff_n40C_1v65 | plain | 7.21% / 1.92% / 13.11% / 15.42% | 0.225 | yes |
| lpflow_clkbufkapwr_8 | A->X | ff_n40C_1v56 | plain | 8.10% / 2.27% / 12.51% / 14.85% | 0.228 | yes |
| lpflow_clkbufkapwr_8 | A->X | ff | extracted | 3.66% / 6.79% / 2.11% / 12.31% miss | 0.216 | no |
| lpflow_clkbufkapwr_8 | A->X | ff_n40C_1v76 | extracted | 1.53% / 6.63% / 0.68% / 10.73% miss | 0.226 | no |
| lpflow_clkbufkapwr_8 | A->X | ff_n40C_1v65 | extracted | 1.47% / 5.66% / 1.65% / 9.82% | 0.197 | yes |
| lpflow_clkbufkapwr_8 | A->X | ff_n40C_1v56 | extracted | 2.26% / 5.56% / 1.96% / 9.66% | 0.340 | yes |
| lpflow_isobufsrc_1 | A->X | ff | plain | 21.13% / 3.56% / 26.56% miss / 14.33% | 0.496 | no |
| lpflow_isobufsrc_1 | SLEEP->X | ff | plain | 13.23% / 8.73% / 18.43% / 5.31% | 0.799 | yes |
| lpflow_isobufsrc_1 | A->X | ff_n40C_1v76 | plain | 16.98% / 4.50% / 23.84% / 13.55% | 0.277 | yes |
| lpflow_isobufsrc_1 | SLEEP->X | ff_n40C_1v76 | plain | 14.67% / 9.79% / 19.17% / 4.33% | 0.695 | yes |
| lpflow_isobufsrc_1 | A->X | ff_n40C_1v65 | plain | 14.55% / 4.32% / 23.28% / 12.69% | 0.198 | yes |
| lpflow_isobufsrc_1 | SLEEP->X | ff_n40C_1v65 | plain | 15.16% / 9.23% / 20.27% / 5.43% | 0.509 | yes |
| lpflow_isobufsrc_1 | A->X | ff_n40C_1v56 | plain | 13.07% / 4.23% / 23.96% / 12.74% | 0.160 | yes |
| lpflow_isobufsrc_1 | SLEEP->X | ff_n40C_1v56 | plain | 14.59% / 9.17% / 21.15% / 5.94% | 0.282 | yes |
| lpflow_isobufsrc_1 | A->X | ff | extracted | 26.44% miss / 12.36% miss / 29.65% miss / 3.42% | 0.291 | no |
| lpflow_isobufsrc_1 | SLEEP->X | ff | extracted | 19.27% miss / 14.21% miss / 28.89% miss / 2.95% | 0.606 | no |
| lpflow_isobufsrc_1 | A->X | ff_n40C_1v76 | extracted | 23.18% miss / 14.13% miss / 27.16% miss / 5.24% | 0.176 | no |
| lpflow_isobufsrc_1 | SLEEP->X | ff_n40C_1v76 | extracted | 17.86% miss / 14.86% miss / 26.17% miss / 4.93% | 0.444 | no |
| lpflow_isobufsrc_1 | A->X | ff_n40C_1v65 | extracted | 21.92% miss / 14.92% miss / 26.46% miss / 7.20% | 0.201 | no |
| lpflow_isobufsrc_1 | SLEEP->X | ff_n40C_1v65 | extracted | 17.33% miss / 15.53% miss / 25.99% miss / 5.54% | 0.260 | no |
| lpflow_isobufsrc_1 | A->X | ff_n40C_1v56 | extracted | 20.62% miss / 15.37% miss / 26.08% miss / 9.76% | 0.177 | no |
| lpflow_isobufsrc_1 | SLEEP->X | ff_n40C_1v56 | extracted | 17.45% miss / 16.31% miss / 25.31% miss / 5.05% | 0.193 | no |
| lpflow_inputiso1p_1 | A->X | ff | plain | 23.20% / 3.24% / 30.99% miss / 11.75% | 0.644 | no |
| lpflow_inputiso1p_1 | SLEEP->X | ff | plain | 22.86% / 4.41% / 30.59% miss / 11.88% | 0.617 | no |
| lpflow_inputiso1p_1 | A->X | ff_n40C_1v76 | plain | 17.31% / 3.11% / 27.56% miss / 11.15% | 0.329 | no |
| lpflow_inputiso1p_1 | SLEEP->X | ff_n40C_1v76 | plain | 17.15% / 3.40% / 27.35% miss / 11.36% | 0.282 | no |
| lpflow_inputiso1p_1 | A->X | ff_n40C_1v65 | plain | 15.60% / 2.72% / 26.08% miss / 10.02% | 0.220 | no |
| lpflow_inputiso1p_1 | SLEEP->X | ff_n40C_1v65 | plain | 16.36% / 3.00% / 26.33% miss / 10.04% | 0.203 | no |
| lpflow_inputiso1p_1 | A->X | ff_n40C_1v56 | plain | 14.70% / 2.28% / 25.67% miss / 9.36% | 0.276 | no |
| lpflow_inputiso1p_1 | SLEEP->X | ff_n40C_1v56 | plain | 15.06% / 2.55% / 25.76% miss / 9.07% | 0.202 | no |
| lpflow_inputiso1p_1 | A->X | ff | extracted | 25.39% miss / 17.16% miss / 29.01% miss / 5.87% | 0.397 | no |
| lpflow_inputiso1p_1 | SLEEP->X | ff | extracted | 27.29% miss / 13.06% miss / 29.20% miss / 7.64% | 0.352 | no |
| lpflow_inputiso1p_1 | A->X | ff_n40C_1v76 | extracted | 21.46% miss / 18.14% miss / 25.65% miss / 8.46% | 0.278 | no |
| lpflow_inputiso1p_1 | SLEEP->X | ff_n40C_1v76 | extracted | 23.28% miss / 15.82% miss / 25.71% miss / 8.66% | 0.199 | no |
| lpflow_inputiso1p_1 | A->X | ff_n40C_1v65 | extracted | 19.47% miss / 18.67% miss / 24.42% miss / 10.75% miss | 0.179 | no |
| lpflow_inputiso1p_1 | SLEEP->X | ff_n40C_1v65 | extracted | 21.33% miss / 17.18% miss / 24.41% miss / 10.76% miss | 0.163 | no |
| lpflow_inputiso1p_1 | A->X | ff_n40C_1v56 | extracted | 18.39% miss / 20.02% miss / 23.31% miss / 13.26% miss | 0.424 | no |
| lpflow_inputiso1p_1 | SLEEP->X | ff_n40C_1v56 | extracted | 19.57% miss / 18.62% miss / 23.49% miss / 13.51% miss | 0.310 | no |
| lpflow_isobufsrckapwr_16 | A->X | ff | plain | 19.52% / 4.59% / 28.71% miss / 30.06% miss | 0.141 | no |
| lpflow_isobufsrckapwr_16 | SLEEP->X | ff | plain | 18.99% / 14.41% / 28.36% miss / 30.86% miss | 0.252 | no |
| lpflow_isobufsrckapwr_16 | A->X | ff_n40C_1v76 | plain | 17.16% / 4.14% / 29.71% miss / 30.40% miss | 0.118 | no |
| lpflow_isobufsrckapwr_16 | SLEEP->X | ff_n40C_1v76 | plain | 18.28% / 14.71% / 29.76% miss / 31.24% miss | 0.176 | no |
| lpflow_isobufsrckapwr_16 | A->X | ff_n40C_1v65 | plain | 17.36% / 3.89% / 30.10% miss / 30.26% miss | 0.098 | no |
| lpflow_isobufsrckapwr_16 | SLEEP->X | ff_n40C_1v65 | plain | 18.72% / 14.49% / 29.99% miss / 31.18% miss | 0.144 | no |
| lpflow_isobufsrckapwr_16 | A->X | ff_n40C_1v56 | plain | 17.01% / 3.76% / 30.28% miss / 29.69% miss | 0.083 | no |
| lpflow_isobufsrckapwr_16 | SLEEP->X | ff_n40C_1v56 | plain | 18.54% / 14.51% / 30.13% miss / 31.10% miss | 0.120 | no |
| lpflow_isobufsrckapwr_16 | A->X | ff | extracted | 3.42% / 13.40% miss / 9.23% / 11.13% miss | 0.096 | no |
| lpflow_isobufsrckapwr_16 | SLEEP->X | ff | extracted | 4.99% / 12.45% miss / 8.84% / 12.09% miss | 0.180 | no |
| lpflow_isobufsrckapwr_16 | A->X | ff_n40C_1v76 | extracted | 4.25% / 12.88% miss / 9.84% / 10.70% miss | 0.091 | no |
| lpflow_isobufsrckapwr_16 | SLEEP->X | ff_n40C_1v76 | extracted | 5.23% / 12.55% miss / 9.57% / 11.85% miss | 0.140 | no |
| lpflow_isobufsrckapwr_16 | A->X | ff_n40C_1v65 | extracted | 4.19% / 12.59% miss / 9.74% / 9.81% | 0.089 | no |
| lpflow_isobufsrckapwr_16 | SLEEP->X | ff_n40C_1v65 | extracted | 4.84% / 9.93% / 9.41% / 10.52% miss | 0.120 | no |
| lpflow_isobufsrckapwr_16 | A->X | ff_n40C_1v56 | extracted | 3.52% / 12.69% miss / 9.29% / 7.74% | 0.084 | no |
| lpflow_isobufsrckapwr_16 | SLEEP->X | ff_n40C_1v56 | extracted | 3.96% / 9.70% / 8.90% / 9.10% | 0.103 | yes |
| nor2_1 | A->Y | ff | plain | 20.10% / 7.74% / 24.36% / 5.38% | 0.814 | yes |
| nor2_1 | B->Y | ff | plain | 19.84% / 9.41% / 24.46% / 3.80% | 0.940 | yes |
| nor2_1 | A->Y | ff_n40C_1v76 | plain | 20.35% / 7.50% / 24.91% / 3.63% | 0.700 | yes |
| nor2_1 | B->Y | ff_n40C_1v76 | plain | 17.83% / 8.79% / 21.96% / 3.59% | 0.891 | yes |
| nor2_1 | A->Y | ff_n40C_1v65 | plain | 20.16% / 8.13% / 27.27% miss / 4.71% | 0.510 | no |
| nor2_1 | B->Y | ff_n40C_1v65 | plain | 18.31% / 8.44% / 23.27% / 4.24% | 0.734 | yes |
| nor2_1 | A->Y | ff_n40C_1v56 | plain | 20.05% / 8.42% / 29.00% miss / 5.77% | 0.283 | no |
| nor2_1 | B->Y | ff_n40C_1v56 | plain | 18.54% / 8.59% / 24.28% / 5.05% | 0.562 | yes |
| nor2_1 | A->Y | ff | extracted | 23.05% miss / 13.55% miss / 34.16% miss / 2.88% | 0.610 | no |
| nor2_1 | B->Y | ff | extracted | 23.60% miss / 17.92% miss / 33.98% miss / 2.77% | 0.736 | no |
| nor2_1 | A->Y | ff_n40C_1v76 | extracted | 21.34% miss / 13.75% miss / 30.48% miss / 4.97% | 0.368 | no |
| nor2_1 | B->Y | ff_n40C_1v76 | extracted | 22.84% miss / 17.44% miss / 31.33% miss / 5.37% | 0.538 | no |
| nor2_1 | A->Y | ff_n40C_1v65 | extracted | 21.05% miss / 14.26% miss / 29.97% miss / 5.53% | 0.237 | no |
| nor2_1 | B->Y | ff_n40C_1v65 | extracted | 22.39% miss / 17.10% miss / 30.03% miss / 5.32% | 0.332 | no |
| nor2_1 | A->Y | ff_n40C_1v56 | extracted | 20.86% miss / 15.19% miss / 30.47% miss / 5.10% | 0.191 | no |
| nor2_1 | B->Y | ff_n40C_1v56 | extracted | 23.10% miss / 17.02% miss / 29.80% miss / 4.55% | 0.222 | no |

H0 between the nominal and each lower supply, median over the lower kit file's points (ns/V):

| cell | netlist | arc | table | supplies (V) | project | kit | project / kit |
|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr_1 | plain | A->Y | cell_rise | 1.95 to 1.76 | 0.1527 | 0.1460 | 1.046 |
| lpflow_clkinvkapwr_1 | plain | A->Y | cell_fall | 1.95 to 1.76 | 0.1236 | 0.1193 | 1.036 |
| lpflow_clkinvkapwr_1 | extracted | A->Y | cell_rise | 1.95 to 1.76 | 0.1588 | 0.1460 | 1.087 |
| lpflow_clkinvkapwr_1 | extracted | A->Y | cell_fall | 1.95 to 1.76 | 0.1394 | 0.1193 | 1.169 |
| lpflow_clkinvkapwr_4 | plain | A->Y | cell_rise | 1.95 to 1.76 | 0.1392 | 0.1416 | 0.983 |
| lpflow_clkinvkapwr_4 | plain | A->Y | cell_fall | 1.95 to 1.76 | 0.1175 | 0.1088 | 1.080 |
| lpflow_clkinvkapwr_4 | extracted | A->Y | cell_rise | 1.95 to 1.76 | 0.1580 | 0.1416 | 1.116 |
| lpflow_clkinvkapwr_4 | extracted | A->Y | cell_fall | 1.95 to 1.76 | 0.1304 | 0.1088 | 1.198 |
| lpflow_clkbufkapwr_2 | plain | A->X | cell_rise | 1.95 to 1.76 | 0.2296 | 0.2253 | 1.019 |
| lpflow_clkbufkapwr_2 | plain | A->X | cell_fall | 1.95 to 1.76 | 0.1578 | 0.1577 | 1.000 |
| lpflow_clkbufkapwr_2 | extracted | A->X | cell_rise | 1.95 to 1.76 | 0.2338 | 0.2253 | 1.038 |
| lpflow_clkbufkapwr_2 | extracted | A->X | cell_fall | 1.95 to 1.76 | 0.1681 | 0.1577 | 1.066 |
| lpflow_clkbufkapwr_8 | plain | A->X | cell_rise | 1.95 to 1.76 | 0.1963 | 0.2112 | 0.929 |
| lpflow_clkbufkapwr_8 | plain | A->X | cell_fall | 1.95 to 1.76 | 0.1712 | 0.1692 | 1.012 |
| lpflow_clkbufkapwr_8 | extracted | A->X | cell_rise | 1.95 to 1.76 | 0.2078 | 0.2112 | 0.984 |
| lpflow_clkbufkapwr_8 | extracted | A->X | cell_fall | 1.95 to 1.76 | 0.1800 | 0.1692 | 1.064 |
| lpflow_isobufsrc_1 | plain | A->X | cell_rise | 1.95 to 1.76 | 0.2792 | 0.2518 | 1.109 |
| lpflow_isobufsrc_1 | plain | A->X | cell_fall | 1.95 to 1.76 | 0.1520 | 0.1471 | 1.033 |
| lpflow_isobufsrc_1 | plain | SLEEP->X | cell_rise | 1.95 to 1.76 | 0.2987 | 0.2235 | 1.336 |
| lpflow_isobufsrc_1 | plain | SLEEP->X | cell_fall | 1.95 to 1.76 | 0.1004 | 0.0853 | 1.178 |
| lpflow_isobufsrc_1 | extracted | A->X | cell_rise | 1.95 to 1.76 | 0.2922 | 0.2518 | 1.161 |
| lpflow_isobufsrc_1 | extracted | A->X | cell_fall | 1.95 to 1.76 | 0.1686 | 0.1471 | 1.146 |
| lpflow_isobufsrc_1 | extracted | SLEEP->X | cell_rise | 1.95 to 1.76 | 0.3002 | 0.2235 | 1.343 |
| lpflow_isobufsrc_1 | extracted | SLEEP->X | cell_fall | 1.95 to 1.76 | 0.1078 | 0.0853 | 1.264 |
| lpflow_inputiso1p_1 | plain | A->X | cell_rise | 1.95 to 1.76 | 0.2599 | 0.2438 | 1.066 |
| lpflow_inputiso1p_1 | plain | A->X | cell_fall | 1.95 to 1.76 | 0.2200 | 0.2182 | 1.008 |
| lpflow_inputiso1p_1 | plain | SLEEP->X | cell_rise | 1.95 to 1.76 | 0.2587 | 0.2443 | 1.059 |
| lpflow_inputiso1p_1 | plain | SLEEP->X | cell_fall | 1.95 to 1.76 | 0.2378 | 0.2377 | 1.001 |
| lpflow_inputiso1p_1 | extracted | A->X | cell_rise | 1.95 to 1.76 | 0.2611 | 0.2438 | 1.071 |
| lpflow_inputiso1p_1 | extracted | A->X | cell_fall | 1.95 to 1.76 | 0.2670 | 0.2182 | 1.223 |
| lpflow_inputiso1p_1 | extracted | SLEEP->X | cell_rise | 1.95 to 1.76 | 0.2597 | 0.2443 | 1.063 |
| lpflow_inputiso1p_1 | extracted | SLEEP->X | cell_fall | 1.95 to 1.76 | 0.3084 | 0.2377 | 1.298 |
| lpflow_isobufsrckapwr_16 | plain | A->X | cell_rise | 1.95 to 1.76 | 0.2725 | 0.3182 | 0.857 |
| lpflow_isobufsrckapwr_16 | plain | A->X | cell_fall | 1.95 to 1.76 | 0.2483 | 0.2457 | 1.010 |
| lpflow_isobufsrckapwr_16 | plain | SLEEP->X | cell_rise | 1.95 to 1.76 | 0.2799 | 0.3318 | 0.844 |
| lpflow_isobufsrckapwr_16 | plain | SLEEP->X | cell_fall | 1.95 to 1.76 | 0.1788 | 0.1798 | 0.995 |
| lpflow_isobufsrckapwr_16 | extracted | A->X | cell_rise | 1.95 to 1.76 | 0.3220 | 0.3182 | 1.012 |
| lpflow_isobufsrckapwr_16 | extracted | A->X | cell_fall | 1.95 to 1.76 | 0.2667 | 0.2457 | 1.086 |
| lpflow_isobufsrckapwr_16 | extracted | SLEEP->X | cell_rise | 1.95 to 1.76 | 0.3203 | 0.3318 | 0.966 |
| lpflow_isobufsrckapwr_16 | extracted | SLEEP->X | cell_fall | 1.95 to 1.76 | 0.2033 | 0.1798 | 1.131 |
| nor2_1 | plain | A->Y | cell_rise | 1.95 to 1.76 | 0.3053 | 0.2127 | 1.435 |
| nor2_1 | plain | A->Y | cell_fall | 1.95 to 1.76 | 0.1004 | 0.0852 | 1.179 |
| nor2_1 | plain | B->Y | cell_rise | 1.95 to 1.76 | 0.2526 | 0.1857 | 1.360 |
| nor2_1 | plain | B->Y | cell_fall | 1.95 to 1.76 | 0.0944 | 0.0821 | 1.150 |
| nor2_1 | extracted | A->Y | cell_rise | 1.95 to 1.76 | 0.2881 | 0.2127 | 1.355 |
| nor2_1 | extracted | A->Y | cell_fall | 1.95 to 1.76 | 0.1084 | 0.0852 | 1.273 |
| nor2_1 | extracted | B->Y | cell_rise | 1.95 to 1.76 | 0.2335 | 0.1857 | 1.257 |
| nor2_1 | extracted | B->Y | cell_fall | 1.95 to 1.76 | 0.1050 | 0.0821 | 1.278 |
| lpflow_clkinvkapwr_1 | plain | A->Y | cell_rise | 1.95 to 1.65 | 0.1899 | 0.1692 | 1.122 |
| lpflow_clkinvkapwr_1 | plain | A->Y | cell_fall | 1.95 to 1.65 | 0.1433 | 0.1439 | 0.995 |
| lpflow_clkinvkapwr_1 | extracted | A->Y | cell_rise | 1.95 to 1.65 | 0.1861 | 0.1692 | 1.100 |
| lpflow_clkinvkapwr_1 | extracted | A->Y | cell_fall | 1.95 to 1.65 | 0.1514 | 0.1439 | 1.052 |
| lpflow_clkinvkapwr_4 | plain | A->Y | cell_rise | 1.95 to 1.65 | 0.1632 | 0.1794 | 0.909 |
| lpflow_clkinvkapwr_4 | plain | A->Y | cell_fall | 1.95 to 1.65 | 0.1311 | 0.1266 | 1.036 |
| lpflow_clkinvkapwr_4 | extracted | A->Y | cell_rise | 1.95 to 1.65 | 0.1755 | 0.1794 | 0.978 |
| lpflow_clkinvkapwr_4 | extracted | A->Y | cell_fall | 1.95 to 1.65 | 0.1354 | 0.1266 | 1.070 |
| lpflow_clkbufkapwr_2 | plain | A->X | cell_rise | 1.95 to 1.65 | 0.2548 | 0.2469 | 1.032 |
| lpflow_clkbufkapwr_2 | plain | A->X | cell_fall | 1.95 to 1.65 | 0.1725 | 0.1704 | 1.012 |
| lpflow_clkbufkapwr_2 | extracted | A->X | cell_rise | 1.95 to 1.65 | 0.2580 | 0.2469 | 1.045 |
| lpflow_clkbufkapwr_2 | extracted | A->X | cell_fall | 1.95 to 1.65 | 0.1835 | 0.1704 | 1.077 |
| lpflow_clkbufkapwr_8 | plain | A->X | cell_rise | 1.95 to 1.65 | 0.2143 | 0.2309 | 0.928 |
| lpflow_clkbufkapwr_8 | plain | A->X | cell_fall | 1.95 to 1.65 | 0.1860 | 0.1842 | 1.010 |
| lpflow_clkbufkapwr_8 | extracted | A->X | cell_rise | 1.95 to 1.65 | 0.2269 | 0.2309 | 0.982 |
| lpflow_clkbufkapwr_8 | extracted | A->X | cell_fall | 1.95 to 1.65 | 0.1934 | 0.1842 | 1.050 |
| lpflow_isobufsrc_1 | plain | A->X | cell_rise | 1.95 to 1.65 | 0.3139 | 0.2881 | 1.090 |
| lpflow_isobufsrc_1 | plain | A->X | cell_fall | 1.95 to 1.65 | 0.1671 | 0.1647 | 1.015 |
| lpflow_isobufsrc_1 | plain | SLEEP->X | cell_rise | 1.95 to 1.65 | 0.3427 | 0.2726 | 1.257 |
| lpflow_isobufsrc_1 | plain | SLEEP->X | cell_fall | 1.95 to 1.65 | 0.1097 | 0.0948 | 1.157 |
| lpflow_isobufsrc_1 | extracted | A->X | cell_rise | 1.95 to 1.65 | 0.3277 | 0.2881 | 1.137 |
| lpflow_isobufsrc_1 | extracted | A->X | cell_fall | 1.95 to 1.65 | 0.1840 | 0.1647 | 1.117 |
| lpflow_isobufsrc_1 | extracted | SLEEP->X | cell_rise | 1.95 to 1.65 | 0.3518 | 0.2726 | 1.290 |
| lpflow_isobufsrc_1 | extracted | SLEEP->X | cell_fall | 1.95 to 1.65 | 0.1171 | 0.0948 | 1.235 |
| lpflow_inputiso1p_1 | plain | A->X | cell_rise | 1.95 to 1.65 | 0.2876 | 0.2692 | 1.069 |
| lpflow_inputiso1p_1 | plain | A->X | cell_fall | 1.95 to 1.65 | 0.2487 | 0.2478 | 1.004 |
| lpflow_inputiso1p_1 | plain | SLEEP->X | cell_rise | 1.95 to 1.65 | 0.2858 | 0.2673 | 1.069 |
| lpflow_inputiso1p_1 | plain | SLEEP->X | cell_fall | 1.95 to 1.65 | 0.2701 | 0.2631 | 1.027 |
| lpflow_inputiso1p_1 | extracted | A->X | cell_rise | 1.95 to 1.65 | 0.2877 | 0.2692 | 1.069 |
| lpflow_inputiso1p_1 | extracted | A->X | cell_fall | 1.95 to 1.65 | 0.3083 | 0.2478 | 1.244 |
| lpflow_inputiso1p_1 | extracted | SLEEP->X | cell_rise | 1.95 to 1.65 | 0.2858 | 0.2673 | 1.069 |
| lpflow_inputiso1p_1 | extracted | SLEEP->X | cell_fall | 1.95 to 1.65 | 0.3542 | 0.2631 | 1.346 |
| lpflow_isobufsrckapwr_16 | plain | A->X | cell_rise | 1.95 to 1.65 | 0.3082 | 0.3604 | 0.855 |
| lpflow_isobufsrckapwr_16 | plain | A->X | cell_fall | 1.95 to 1.65 | 0.2758 | 0.2774 | 0.994 |
| lpflow_isobufsrckapwr_16 | plain | SLEEP->X | cell_rise | 1.95 to 1.65 | 0.3130 | 0.3678 | 0.851 |
| lpflow_isobufsrckapwr_16 | plain | SLEEP->X | cell_fall | 1.95 to 1.65 | 0.2006 | 0.2046 | 0.980 |
| lpflow_isobufsrckapwr_16 | extracted | A->X | cell_rise | 1.95 to 1.65 | 0.3666 | 0.3604 | 1.017 |
| lpflow_isobufsrckapwr_16 | extracted | A->X | cell_fall | 1.95 to 1.65 | 0.2989 | 0.2774 | 1.078 |
| lpflow_isobufsrckapwr_16 | extracted | SLEEP->X | cell_rise | 1.95 to 1.65 | 0.3573 | 0.3678 | 0.971 |
| lpflow_isobufsrckapwr_16 | extracted | SLEEP->X | cell_fall | 1.95 to 1.65 | 0.2281 | 0.2046 | 1.115 |
| nor2_1 | plain | A->Y | cell_rise | 1.95 to 1.65 | 0.3443 | 0.2637 | 1.305 |
| nor2_1 | plain | A->Y | cell_fall | 1.95 to 1.65 | 0.1096 | 0.0964 | 1.137 |
| nor2_1 | plain | B->Y | cell_rise | 1.95 to 1.65 | 0.3007 | 0.2280 | 1.319 |
| nor2_1 | plain | B->Y | cell_fall | 1.95 to 1.65 | 0.1064 | 0.0931 | 1.143 |
| nor2_1 | extracted | A->Y | cell_rise | 1.95 to 1.65 | 0.3415 | 0.2637 | 1.295 |
| nor2_1 | extracted | A->Y | cell_fall | 1.95 to 1.65 | 0.1180 | 0.0964 | 1.224 |
| nor2_1 | extracted | B->Y | cell_rise | 1.95 to 1.65 | 0.2744 | 0.2280 | 1.204 |
| nor2_1 | extracted | B->Y | cell_fall | 1.95 to 1.65 | 0.1167 | 0.0931 | 1.253 |
| lpflow_clkinvkapwr_1 | plain | A->Y | cell_rise | 1.95 to 1.56 | 0.2215 | 0.1908 | 1.160 |
| lpflow_clkinvkapwr_1 | plain | A->Y | cell_fall | 1.95 to 1.56 | 0.1529 | 0.1589 | 0.962 |
| lpflow_clkinvkapwr_1 | extracted | A->Y | cell_rise | 1.95 to 1.56 | 0.2042 | 0.1908 | 1.070 |
| lpflow_clkinvkapwr_1 | extracted | A->Y | cell_fall | 1.95 to 1.56 | 0.1627 | 0.1589 | 1.024 |
| lpflow_clkinvkapwr_4 | plain | A->Y | cell_rise | 1.95 to 1.56 | 0.1861 | 0.1924 | 0.967 |
| lpflow_clkinvkapwr_4 | plain | A->Y | cell_fall | 1.95 to 1.56 | 0.1353 | 0.1293 | 1.046 |
| lpflow_clkinvkapwr_4 | extracted | A->Y | cell_rise | 1.95 to 1.56 | 0.1871 | 0.1924 | 0.972 |
| lpflow_clkinvkapwr_4 | extracted | A->Y | cell_fall | 1.95 to 1.56 | 0.1390 | 0.1293 | 1.075 |
| lpflow_clkbufkapwr_2 | plain | A->X | cell_rise | 1.95 to 1.56 | 0.2780 | 0.2685 | 1.035 |
| lpflow_clkbufkapwr_2 | plain | A->X | cell_fall | 1.95 to 1.56 | 0.1847 | 0.1836 | 1.006 |
| lpflow_clkbufkapwr_2 | extracted | A->X | cell_rise | 1.95 to 1.56 | 0.2804 | 0.2685 | 1.044 |
| lpflow_clkbufkapwr_2 | extracted | A->X | cell_fall | 1.95 to 1.56 | 0.1981 | 0.1836 | 1.079 |
| lpflow_clkbufkapwr_8 | plain | A->X | cell_rise | 1.95 to 1.56 | 0.2308 | 0.2488 | 0.928 |
| lpflow_clkbufkapwr_8 | plain | A->X | cell_fall | 1.95 to 1.56 | 0.1969 | 0.1961 | 1.004 |
| lpflow_clkbufkapwr_8 | extracted | A->X | cell_rise | 1.95 to 1.56 | 0.2447 | 0.2488 | 0.984 |
| lpflow_clkbufkapwr_8 | extracted | A->X | cell_fall | 1.95 to 1.56 | 0.2082 | 0.1961 | 1.062 |
| lpflow_isobufsrc_1 | plain | A->X | cell_rise | 1.95 to 1.56 | 0.3494 | 0.3174 | 1.101 |
| lpflow_isobufsrc_1 | plain | A->X | cell_fall | 1.95 to 1.56 | 0.1796 | 0.1791 | 1.003 |
| lpflow_isobufsrc_1 | plain | SLEEP->X | cell_rise | 1.95 to 1.56 | 0.3816 | 0.3197 | 1.194 |
| lpflow_isobufsrc_1 | plain | SLEEP->X | cell_fall | 1.95 to 1.56 | 0.1174 | 0.0926 | 1.267 |
| lpflow_isobufsrc_1 | extracted | A->X | cell_rise | 1.95 to 1.56 | 0.3611 | 0.3174 | 1.138 |
| lpflow_isobufsrc_1 | extracted | A->X | cell_fall | 1.95 to 1.56 | 0.1972 | 0.1791 | 1.101 |
| lpflow_isobufsrc_1 | extracted | SLEEP->X | cell_rise | 1.95 to 1.56 | 0.3871 | 0.3197 | 1.211 |
| lpflow_isobufsrc_1 | extracted | SLEEP->X | cell_fall | 1.95 to 1.56 | 0.1250 | 0.0926 | 1.349 |
| lpflow_inputiso1p_1 | plain | A->X | cell_rise | 1.95 to 1.56 | 0.3119 | 0.2907 | 1.073 |
| lpflow_inputiso1p_1 | plain | A->X | cell_fall | 1.95 to 1.56 | 0.2796 | 0.2778 | 1.006 |
| lpflow_inputiso1p_1 | plain | SLEEP->X | cell_rise | 1.95 to 1.56 | 0.3090 | 0.2880 | 1.073 |
| lpflow_inputiso1p_1 | plain | SLEEP->X | cell_fall | 1.95 to 1.56 | 0.3024 | 0.2951 | 1.025 |
| lpflow_inputiso1p_1 | extracted | A->X | cell_rise | 1.95 to 1.56 | 0.3123 | 0.2907 | 1.075 |
| lpflow_inputiso1p_1 | extracted | A->X | cell_fall | 1.95 to 1.56 | 0.3529 | 0.2778 | 1.271 |
| lpflow_inputiso1p_1 | extracted | SLEEP->X | cell_rise | 1.95 to 1.56 | 0.3100 | 0.2880 | 1.076 |
| lpflow_inputiso1p_1 | extracted | SLEEP->X | cell_fall | 1.95 to 1.56 | 0.4024 | 0.2951 | 1.363 |
| lpflow_isobufsrckapwr_16 | plain | A->X | cell_rise | 1.95 to 1.56 | 0.3451 | 0.4048 | 0.853 |
| lpflow_isobufsrckapwr_16 | plain | A->X | cell_fall | 1.95 to 1.56 | 0.3070 | 0.3110 | 0.987 |
| lpflow_isobufsrckapwr_16 | plain | SLEEP->X | cell_rise | 1.95 to 1.56 | 0.3431 | 0.4070 | 0.843 |
| lpflow_isobufsrckapwr_16 | plain | SLEEP->X | cell_fall | 1.95 to 1.56 | 0.2221 | 0.2287 | 0.971 |
| lpflow_isobufsrckapwr_16 | extracted | A->X | cell_rise | 1.95 to 1.56 | 0.4134 | 0.4048 | 1.021 |
| lpflow_isobufsrckapwr_16 | extracted | A->X | cell_fall | 1.95 to 1.56 | 0.3377 | 0.3110 | 1.086 |
| lpflow_isobufsrckapwr_16 | extracted | SLEEP->X | cell_rise | 1.95 to 1.56 | 0.3975 | 0.4070 | 0.977 |
| lpflow_isobufsrckapwr_16 | extracted | SLEEP->X | cell_fall | 1.95 to 1.56 | 0.2538 | 0.2287 | 1.110 |
| nor2_1 | plain | A->Y | cell_rise | 1.95 to 1.56 | 0.3810 | 0.3052 | 1.248 |
| nor2_1 | plain | A->Y | cell_fall | 1.95 to 1.56 | 0.1173 | 0.1015 | 1.156 |
| nor2_1 | plain | B->Y | cell_rise | 1.95 to 1.56 | 0.3396 | 0.2529 | 1.343 |
| nor2_1 | plain | B->Y | cell_fall | 1.95 to 1.56 | 0.1163 | 0.1027 | 1.133 |
| nor2_1 | extracted | A->Y | cell_rise | 1.95 to 1.56 | 0.3775 | 0.3052 | 1.237 |
| nor2_1 | extracted | A->Y | cell_fall | 1.95 to 1.56 | 0.1260 | 0.1015 | 1.242 |
| nor2_1 | extracted | B->Y | cell_rise | 1.95 to 1.56 | 0.3036 | 0.2529 | 1.200 |
| nor2_1 | extracted | B->Y | cell_fall | 1.95 to 1.56 | 0.1265 | 0.1027 | 1.232 |

