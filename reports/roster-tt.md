# Roster at tt: coverage, kit medians, unseen-point ratios and the side file per supply interval

Made by `usable-droop run --cells all --jobs 6 --out /work/runs/roster8` at commit 445c603 (sweep; its checks rerun at 7b8c620, which mended the playback deck: the first pass of the same command stopped on it), started 2026-12-18T08:17:36+00:00, on the project's 8-core machine (pinned to 6 of its cores); this file holds the report's first line, its sweep and checks figures, its coverage, its summary by cell, arc and table, and its side-file figures per supply interval; the run's full report.md and summary.json are bulk results and not committed. The columns 'before' are the run of 2026-12-18 at commit 8d13439 (`usable-droop run --cells all --jobs 6`, started 04:38), before the extracted netlists carried SA/SB, whose figures this file held before.

Verdict: PARTIAL: published 15 of 24 arcs (lpflow_clkinvkapwr_1 A->Y (plain, tt); lpflow_clkinvkapwr_1 A->Y (extracted, tt); lpflow_clkinvkapwr_4 A->Y (plain, tt); lpflow_clkinvkapwr_4 A->Y (extracted, tt); lpflow_clkbufkapwr_2 A->X (plain, tt); lpflow_clkbufkapwr_2 A->X (extracted, tt); lpflow_clkbufkapwr_8 A->X (plain, tt); lpflow_isobufsrc_1 A->X (plain, tt); lpflow_isobufsrc_1 SLEEP->X (plain, tt); lpflow_inputiso1p_1 A->X (plain, tt); lpflow_inputiso1p_1 SLEEP->X (plain, tt); lpflow_inputiso1p_1 A->X (extracted, tt); lpflow_inputiso1p_1 SLEEP->X (extracted, tt); nor2_1 A->Y (plain, tt); nor2_1 B->Y (plain, tt)); left out 9: sky130_fd_sc_hd__lpflow_clkbufkapwr_8 A->X (extracted, tt: missed kit median rise_transition 11.16% (limit 10%)); sky130_fd_sc_hd__lpflow_isobufsrc_1 A->X (extracted, tt: missed kit median rise_transition 10.49% (limit 10%)); sky130_fd_sc_hd__lpflow_isobufsrc_1 SLEEP->X (extracted, tt: missed kit median rise_transition 10.06% (limit 10%)); sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 A->X (plain, tt: missed kit median cell_rise 28.45% (limit 25%), kit median rise_transition 37.70% (limit 25%), kit median fall_transition 34.81% (limit 25%)); sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 SLEEP->X (plain, tt: missed kit median cell_rise 26.79% (limit 25%), kit median cell_fall 26.45% (limit 25%), kit median rise_transition 37.64% (limit 25%), kit median fall_transition 35.30% (limit 25%)); sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 A->X (extracted, tt: missed kit median cell_rise 10.48% (limit 10%), kit median rise_transition 21.51% (limit 10%), kit median fall_transition 18.05% (limit 10%)); sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 SLEEP->X (extracted, tt: missed kit median cell_rise 14.32% (limit 10%), kit median rise_transition 21.44% (limit 10%), kit median fall_transition 18.81% (limit 10%)); sky130_fd_sc_hd__nor2_1 A->Y (extracted, tt: missed kit median rise_transition 13.84% (limit 10%)); sky130_fd_sc_hd__nor2_1 B->Y (extracted, tt: missed kit median cell_rise 10.73% (limit 10%), kit median rise_transition 13.53% (limit 10%))

Sweep: 120 units (120 read back from an earlier run), 40560 transients (0 unit re-runs), 6.3 s wall on 6 workers; ngspice CPU of the runs behind these results (read-back units included, as they ran) 5086.6 s, ngspice's own transient analysis time (its rusage figure, a wall-clock time, not CPU) 5002.4 s, 98.0% of the runs' wall time; peak memory of one ngspice run 84 MiB (GNU time). Each arc was probed first (the grid's corners at the nominal and the lowest supply, to fit its windows and steps): 48 probe units (48 read back), 608 transients, 140.6 ngspice CPU s, not counted above. The checks of each cell started when its units had ended, in the same pool, and ended 1756.9 s after the sweep. Whole job 1765.0 s; output folder 156.8 MiB.

Checks (each check's wall time, summed over its steps, which overlap when several cells are checked at once; and the CPU of its ngspice runs, from wait4; the library reads' OpenSTA and Yosys runs are not counted): kit 175.4 s wall, 0.0 s CPU (16 steps); library 5.8 s wall, 0.0 s CPU (16 steps); unseen 17984.1 s wall, 7857.9 s CPU (16 steps); playback 2601.5 s wall, 2335.0 s CPU (16 steps); timed_path 873.6 s wall, 70.2 s CPU (24 steps).

## Coverage

| corner | netlist | cells | arcs published | arcs the kit lists |
|---|---|---|---|---|
| tt | plain | 8 | 10 | 12 |
| tt | extracted | 8 | 5 | 12 |

## Summary by cell, arc and table

Kit median: the median |error| against the kit's table on its own points (the specification's limit: 25% plain, 10% extracted); unseen: the worst ratio of the error to the specification's bound over points no table used (above 1 misses). Before / after: the run at 8d13439 / this run.

| cell | netlist | arc | table | kit median, before / after | unseen worst ratio, before / after | published, before / after |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | plain | A->Y | cell_rise | 10.60% / 10.60% | 0.228 / 0.228 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | plain | A->Y | cell_fall | 15.87% / 15.87% | 0.368 / 0.368 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | plain | A->Y | rise_transition | 10.45% / 10.45% | 0.224 / 0.224 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | plain | A->Y | fall_transition | 12.38% / 12.38% | 0.225 / 0.225 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | extracted | A->Y | cell_rise | 13.07% / 4.50% | 0.220 / 0.240 | no / yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | extracted | A->Y | cell_fall | 9.78% / 4.59% | 0.272 / 0.247 | no / yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | extracted | A->Y | rise_transition | 11.11% / 4.57% | 0.221 / 0.212 | no / yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | extracted | A->Y | fall_transition | 7.40% / 4.02% | 0.218 / 0.221 | no / yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | plain | A->Y | cell_rise | 8.22% / 8.22% | 0.290 / 0.290 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | plain | A->Y | cell_fall | 12.47% / 12.47% | 0.553 / 0.553 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | plain | A->Y | rise_transition | 9.51% / 9.51% | 0.287 / 0.287 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | plain | A->Y | fall_transition | 11.38% / 11.38% | 0.287 / 0.287 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | extracted | A->Y | cell_rise | 3.21% / 3.71% | 0.278 / 0.282 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | extracted | A->Y | cell_fall | 5.61% / 4.10% | 0.365 / 0.358 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | extracted | A->Y | rise_transition | 3.54% / 4.28% | 0.285 / 0.283 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | extracted | A->Y | fall_transition | 4.42% / 4.26% | 0.283 / 0.283 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | plain | A->X | cell_rise | 18.62% / 18.62% | 0.193 / 0.193 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | plain | A->X | cell_fall | 8.01% / 8.01% | 0.111 / 0.111 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | plain | A->X | rise_transition | 7.71% / 7.71% | 0.130 / 0.130 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | plain | A->X | fall_transition | 13.40% / 13.40% | 0.161 / 0.161 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | extracted | A->X | cell_rise | 3.21% / 2.90% | 0.167 / 0.152 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | extracted | A->X | cell_fall | 4.75% / 1.51% | 0.108 / 0.114 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | extracted | A->X | rise_transition | 0.65% / 4.75% | 0.109 / 0.107 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | extracted | A->X | fall_transition | 4.42% / 3.19% | 0.133 / 0.137 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | plain | A->X | cell_rise | 18.25% / 18.25% | 0.188 / 0.188 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | plain | A->X | cell_fall | 10.47% / 10.47% | 0.126 / 0.126 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | plain | A->X | rise_transition | 19.88% / 19.88% | 0.155 / 0.155 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | plain | A->X | fall_transition | 17.94% / 17.94% | 0.187 / 0.187 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | extracted | A->X | cell_rise | 6.45% / 5.31% | 0.168 / 0.163 | no / no |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | extracted | A->X | cell_fall | 1.74% / 1.76% | 0.121 / 0.124 | no / no |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | extracted | A->X | rise_transition | 11.73% / 11.16% (miss) | 0.148 / 0.155 | no / no |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | extracted | A->X | fall_transition | 5.23% / 6.05% | 0.225 / 0.218 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | plain | A->X | cell_rise | 14.76% / 14.76% | 0.235 / 0.235 | yes / yes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | plain | A->X | cell_fall | 11.06% / 11.06% | 0.098 / 0.098 | yes / yes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | plain | A->X | rise_transition | 15.53% / 15.53% | 0.079 / 0.079 | yes / yes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | plain | A->X | fall_transition | 17.73% / 17.73% | 0.133 / 0.133 | yes / yes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | plain | SLEEP->X | cell_rise | 8.49% / 8.49% | 0.134 / 0.134 | yes / yes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | plain | SLEEP->X | cell_fall | 6.21% / 6.21% | 0.521 / 0.521 | yes / yes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | plain | SLEEP->X | rise_transition | 12.21% / 12.21% | 0.144 / 0.144 | yes / yes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | plain | SLEEP->X | fall_transition | 5.45% / 5.45% | 0.195 / 0.195 | yes / yes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | extracted | A->X | cell_rise | 9.80% / 4.89% | 0.171 / 0.160 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | extracted | A->X | cell_fall | 7.02% / 4.51% | 0.098 / 0.101 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | extracted | A->X | rise_transition | 19.12% / 10.49% (miss) | 0.060 / 0.066 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | extracted | A->X | fall_transition | 2.46% / 2.12% | 0.194 / 0.173 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | extracted | SLEEP->X | cell_rise | 13.81% / 5.30% | 0.120 / 0.130 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | extracted | SLEEP->X | cell_fall | 1.70% / 4.83% | 0.376 / 0.266 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | extracted | SLEEP->X | rise_transition | 18.39% / 10.06% (miss) | 0.122 / 0.118 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | extracted | SLEEP->X | fall_transition | 1.69% / 3.40% | 0.192 / 0.191 | no / no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | plain | A->X | cell_rise | 14.15% / 14.15% | 0.261 / 0.261 | yes / yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | plain | A->X | cell_fall | 11.00% / 11.00% | 0.100 / 0.100 | yes / yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | plain | A->X | rise_transition | 14.30% / 14.30% | 0.123 / 0.123 | yes / yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | plain | A->X | fall_transition | 16.59% / 16.59% | 0.151 / 0.151 | yes / yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | plain | SLEEP->X | cell_rise | 14.53% / 14.53% | 0.232 / 0.232 | yes / yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | plain | SLEEP->X | cell_fall | 12.71% / 12.71% | 0.080 / 0.080 | yes / yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | plain | SLEEP->X | rise_transition | 14.62% / 14.62% | 0.111 / 0.111 | yes / yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | plain | SLEEP->X | fall_transition | 16.45% / 16.45% | 0.122 / 0.122 | yes / yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | extracted | A->X | cell_rise | 6.95% / 1.47% | 0.190 / 0.177 | no / yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | extracted | A->X | cell_fall | 9.25% / 7.07% | 0.099 / 0.100 | no / yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | extracted | A->X | rise_transition | 16.16% / 6.24% | 0.096 / 0.098 | no / yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | extracted | A->X | fall_transition | 4.98% / 3.29% | 0.238 / 0.279 | no / yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | extracted | SLEEP->X | cell_rise | 6.62% / 1.91% | 0.179 / 0.177 | no / yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | extracted | SLEEP->X | cell_fall | 5.91% / 5.85% | 0.076 / 0.078 | no / yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | extracted | SLEEP->X | rise_transition | 16.44% / 6.29% | 0.089 / 0.093 | no / yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | extracted | SLEEP->X | fall_transition | 4.45% / 3.67% | 0.246 / 0.251 | no / yes |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | plain | A->X | cell_rise | 28.45% / 28.45% (miss) | 0.107 / 0.107 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | plain | A->X | cell_fall | 14.45% / 14.45% | 0.085 / 0.085 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | plain | A->X | rise_transition | 37.70% / 37.70% (miss) | 0.055 / 0.055 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | plain | A->X | fall_transition | 34.81% / 34.81% (miss) | 0.052 / 0.052 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | plain | SLEEP->X | cell_rise | 26.79% / 26.79% (miss) | 0.066 / 0.066 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | plain | SLEEP->X | cell_fall | 26.45% / 26.45% (miss) | 0.150 / 0.150 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | plain | SLEEP->X | rise_transition | 37.64% / 37.64% (miss) | 0.067 / 0.067 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | plain | SLEEP->X | fall_transition | 35.30% / 35.30% (miss) | 0.052 / 0.052 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | extracted | A->X | cell_rise | 13.28% / 10.48% (miss) | 0.093 / 0.082 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | extracted | A->X | cell_fall | 6.43% / 1.87% | 0.083 / 0.091 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | extracted | A->X | rise_transition | 23.54% / 21.51% (miss) | 0.047 / 0.046 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | extracted | A->X | fall_transition | 17.62% / 18.05% (miss) | 0.057 / 0.056 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | extracted | SLEEP->X | cell_rise | 14.58% / 14.32% (miss) | 0.068 / 0.069 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | extracted | SLEEP->X | cell_fall | 9.34% / 9.33% | 0.127 / 0.125 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | extracted | SLEEP->X | rise_transition | 23.47% / 21.44% (miss) | 0.056 / 0.055 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | extracted | SLEEP->X | fall_transition | 18.41% / 18.81% (miss) | 0.055 / 0.055 | no / no |
| sky130_fd_sc_hd__nor2_1 | plain | A->Y | cell_rise | 10.97% / 10.97% | 0.135 / 0.135 | yes / yes |
| sky130_fd_sc_hd__nor2_1 | plain | A->Y | cell_fall | 9.76% / 9.76% | 0.520 / 0.520 | yes / yes |
| sky130_fd_sc_hd__nor2_1 | plain | A->Y | rise_transition | 12.58% / 12.58% | 0.159 / 0.159 | yes / yes |
| sky130_fd_sc_hd__nor2_1 | plain | A->Y | fall_transition | 6.13% / 6.13% | 0.194 / 0.194 | yes / yes |
| sky130_fd_sc_hd__nor2_1 | plain | B->Y | cell_rise | 11.26% / 11.26% | 0.172 / 0.172 | yes / yes |
| sky130_fd_sc_hd__nor2_1 | plain | B->Y | cell_fall | 9.06% / 9.06% | 0.698 / 0.698 | yes / yes |
| sky130_fd_sc_hd__nor2_1 | plain | B->Y | rise_transition | 12.91% / 12.91% | 0.382 / 0.382 | yes / yes |
| sky130_fd_sc_hd__nor2_1 | plain | B->Y | fall_transition | 5.73% / 5.73% | 0.199 / 0.199 | yes / yes |
| sky130_fd_sc_hd__nor2_1 | extracted | A->Y | cell_rise | 20.16% / 8.20% | 0.122 / 0.136 | no / no |
| sky130_fd_sc_hd__nor2_1 | extracted | A->Y | cell_fall | 1.61% / 4.39% | 0.385 / 0.240 | no / no |
| sky130_fd_sc_hd__nor2_1 | extracted | A->Y | rise_transition | 24.48% / 13.84% (miss) | 0.129 / 0.116 | no / no |
| sky130_fd_sc_hd__nor2_1 | extracted | A->Y | fall_transition | 0.35% / 2.70% | 0.191 / 0.188 | no / no |
| sky130_fd_sc_hd__nor2_1 | extracted | B->Y | cell_rise | 22.97% / 10.73% (miss) | 0.164 / 0.176 | no / no |
| sky130_fd_sc_hd__nor2_1 | extracted | B->Y | cell_fall | 0.49% / 4.44% | 0.564 / 0.383 | no / no |
| sky130_fd_sc_hd__nor2_1 | extracted | B->Y | rise_transition | 24.38% / 13.53% (miss) | 0.242 / 0.253 | no / no |
| sky130_fd_sc_hd__nor2_1 | extracted | B->Y | fall_transition | 1.02% / 3.32% | 0.196 / 0.194 | no / no |

## Side file, worst ratio per supply interval

Crossing times read back from each side file at a supply drawn inside each interval between the characterised supplies (fixed seed), at points no table uses, against reference runs from the DC operating point; the worst ratio to the specification's bound over both edges and every fraction.

| cell, corner, netlist | arc and supply interval | worst ratio |
|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1__tt__plain | A->Y 1.700 to 1.800 V | 0.444 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1__tt__plain | A->Y 1.600 to 1.700 V | 0.440 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1__tt__plain | A->Y 1.500 to 1.600 V | 0.452 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1__tt__plain | A->Y 1.400 to 1.500 V | 0.297 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1__tt__extracted | A->Y 1.700 to 1.800 V | 0.360 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1__tt__extracted | A->Y 1.600 to 1.700 V | 0.344 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1__tt__extracted | A->Y 1.500 to 1.600 V | 0.230 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1__tt__extracted | A->Y 1.400 to 1.500 V | 0.201 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4__tt__plain | A->Y 1.700 to 1.800 V | 0.400 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4__tt__plain | A->Y 1.600 to 1.700 V | 0.395 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4__tt__plain | A->Y 1.500 to 1.600 V | 0.462 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4__tt__plain | A->Y 1.400 to 1.500 V | 0.346 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4__tt__extracted | A->Y 1.700 to 1.800 V | 0.385 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4__tt__extracted | A->Y 1.600 to 1.700 V | 0.388 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4__tt__extracted | A->Y 1.500 to 1.600 V | 0.345 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4__tt__extracted | A->Y 1.400 to 1.500 V | 0.273 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2__tt__plain | A->X 1.700 to 1.800 V | 0.183 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2__tt__plain | A->X 1.600 to 1.700 V | 0.157 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2__tt__plain | A->X 1.500 to 1.600 V | 0.149 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2__tt__plain | A->X 1.400 to 1.500 V | 0.112 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2__tt__extracted | A->X 1.700 to 1.800 V | 0.137 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2__tt__extracted | A->X 1.600 to 1.700 V | 0.128 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2__tt__extracted | A->X 1.500 to 1.600 V | 0.123 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2__tt__extracted | A->X 1.400 to 1.500 V | 0.098 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8__tt__plain | A->X 1.700 to 1.800 V | 0.154 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8__tt__plain | A->X 1.600 to 1.700 V | 0.135 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8__tt__plain | A->X 1.500 to 1.600 V | 0.127 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8__tt__plain | A->X 1.400 to 1.500 V | 0.101 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8__tt__extracted | A->X 1.700 to 1.800 V | 0.141 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8__tt__extracted | A->X 1.600 to 1.700 V | 0.123 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8__tt__extracted | A->X 1.500 to 1.600 V | 0.115 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8__tt__extracted | A->X 1.400 to 1.500 V | 0.092 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__plain | A->X 1.700 to 1.800 V | 0.279 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__plain | A->X 1.600 to 1.700 V | 0.193 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__plain | A->X 1.500 to 1.600 V | 0.167 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__plain | A->X 1.400 to 1.500 V | 0.118 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__plain | SLEEP->X 1.700 to 1.800 V | 0.528 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__plain | SLEEP->X 1.600 to 1.700 V | 0.524 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__plain | SLEEP->X 1.500 to 1.600 V | 0.476 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__plain | SLEEP->X 1.400 to 1.500 V | 0.315 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__extracted | A->X 1.700 to 1.800 V | 0.187 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__extracted | A->X 1.600 to 1.700 V | 0.151 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__extracted | A->X 1.500 to 1.600 V | 0.133 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__extracted | A->X 1.400 to 1.500 V | 0.100 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__extracted | SLEEP->X 1.700 to 1.800 V | 0.461 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__extracted | SLEEP->X 1.600 to 1.700 V | 0.489 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__extracted | SLEEP->X 1.500 to 1.600 V | 0.449 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__extracted | SLEEP->X 1.400 to 1.500 V | 0.212 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__plain | A->X 1.700 to 1.800 V | 0.285 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__plain | A->X 1.600 to 1.700 V | 0.194 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__plain | A->X 1.500 to 1.600 V | 0.166 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__plain | A->X 1.400 to 1.500 V | 0.120 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__plain | SLEEP->X 1.700 to 1.800 V | 0.240 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__plain | SLEEP->X 1.600 to 1.700 V | 0.177 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__plain | SLEEP->X 1.500 to 1.600 V | 0.153 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__plain | SLEEP->X 1.400 to 1.500 V | 0.112 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__extracted | A->X 1.700 to 1.800 V | 0.189 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__extracted | A->X 1.600 to 1.700 V | 0.150 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__extracted | A->X 1.500 to 1.600 V | 0.131 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__extracted | A->X 1.400 to 1.500 V | 0.102 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__extracted | SLEEP->X 1.700 to 1.800 V | 0.184 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__extracted | SLEEP->X 1.600 to 1.700 V | 0.150 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__extracted | SLEEP->X 1.500 to 1.600 V | 0.131 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__extracted | SLEEP->X 1.400 to 1.500 V | 0.101 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__plain | A->X 1.700 to 1.800 V | 0.103 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__plain | A->X 1.600 to 1.700 V | 0.103 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__plain | A->X 1.500 to 1.600 V | 0.099 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__plain | A->X 1.400 to 1.500 V | 0.094 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__plain | SLEEP->X 1.700 to 1.800 V | 0.144 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__plain | SLEEP->X 1.600 to 1.700 V | 0.106 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__plain | SLEEP->X 1.500 to 1.600 V | 0.077 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__plain | SLEEP->X 1.400 to 1.500 V | 0.138 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__extracted | A->X 1.700 to 1.800 V | 0.094 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__extracted | A->X 1.600 to 1.700 V | 0.094 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__extracted | A->X 1.500 to 1.600 V | 0.077 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__extracted | A->X 1.400 to 1.500 V | 0.072 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__extracted | SLEEP->X 1.700 to 1.800 V | 0.123 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__extracted | SLEEP->X 1.600 to 1.700 V | 0.100 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__extracted | SLEEP->X 1.500 to 1.600 V | 0.077 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__extracted | SLEEP->X 1.400 to 1.500 V | 0.093 |
| sky130_fd_sc_hd__nor2_1__tt__plain | A->Y 1.700 to 1.800 V | 0.528 |
| sky130_fd_sc_hd__nor2_1__tt__plain | A->Y 1.600 to 1.700 V | 0.523 |
| sky130_fd_sc_hd__nor2_1__tt__plain | A->Y 1.500 to 1.600 V | 0.476 |
| sky130_fd_sc_hd__nor2_1__tt__plain | A->Y 1.400 to 1.500 V | 0.312 |
| sky130_fd_sc_hd__nor2_1__tt__plain | B->Y 1.700 to 1.800 V | 0.541 |
| sky130_fd_sc_hd__nor2_1__tt__plain | B->Y 1.600 to 1.700 V | 0.576 |
| sky130_fd_sc_hd__nor2_1__tt__plain | B->Y 1.500 to 1.600 V | 0.527 |
| sky130_fd_sc_hd__nor2_1__tt__plain | B->Y 1.400 to 1.500 V | 0.586 |
| sky130_fd_sc_hd__nor2_1__tt__extracted | A->Y 1.700 to 1.800 V | 0.453 |
| sky130_fd_sc_hd__nor2_1__tt__extracted | A->Y 1.600 to 1.700 V | 0.485 |
| sky130_fd_sc_hd__nor2_1__tt__extracted | A->Y 1.500 to 1.600 V | 0.346 |
| sky130_fd_sc_hd__nor2_1__tt__extracted | A->Y 1.400 to 1.500 V | 0.194 |
| sky130_fd_sc_hd__nor2_1__tt__extracted | B->Y 1.700 to 1.800 V | 0.491 |
| sky130_fd_sc_hd__nor2_1__tt__extracted | B->Y 1.600 to 1.700 V | 0.493 |
| sky130_fd_sc_hd__nor2_1__tt__extracted | B->Y 1.500 to 1.600 V | 0.337 |
| sky130_fd_sc_hd__nor2_1__tt__extracted | B->Y 1.400 to 1.500 V | 0.235 |
