# Roster at tt: coverage, kit medians, unseen-point ratios and the side file per supply interval

Made by `usable-droop run --cells all --jobs 6 --out /work/runs/roster17` at commit 8d13439, started 2026-12-18T04:38:02+00:00, on the project's 8-core machine (pinned to 6 of its cores); this file holds the report's first line, its sweep and checks figures, its coverage, its summary by cell, arc and table, and its side-file figures per supply interval; the run's full report.md and summary.json are bulk results and not committed. The columns 'before' are the run of 2026-12-17 (`usable-droop run --cells all --jobs 7`, started 16:50, commit of that day) whose figures this file held before.

Verdict: PARTIAL: published 12 of 24 arcs (lpflow_clkinvkapwr_1 A->Y (plain, tt); lpflow_clkinvkapwr_4 A->Y (plain, tt); lpflow_clkinvkapwr_4 A->Y (extracted, tt); lpflow_clkbufkapwr_2 A->X (plain, tt); lpflow_clkbufkapwr_2 A->X (extracted, tt); lpflow_clkbufkapwr_8 A->X (plain, tt); lpflow_isobufsrc_1 A->X (plain, tt); lpflow_isobufsrc_1 SLEEP->X (plain, tt); lpflow_inputiso1p_1 A->X (plain, tt); lpflow_inputiso1p_1 SLEEP->X (plain, tt); nor2_1 A->Y (plain, tt); nor2_1 B->Y (plain, tt)); left out 12: sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y (extracted, tt: missed kit median cell_rise 13.07% (limit 10%), kit median rise_transition 11.11% (limit 10%)); sky130_fd_sc_hd__lpflow_clkbufkapwr_8 A->X (extracted, tt: missed kit median rise_transition 11.73% (limit 10%)); sky130_fd_sc_hd__lpflow_isobufsrc_1 A->X (extracted, tt: missed kit median rise_transition 19.12% (limit 10%)); sky130_fd_sc_hd__lpflow_isobufsrc_1 SLEEP->X (extracted, tt: missed kit median cell_rise 13.81% (limit 10%), kit median rise_transition 18.39% (limit 10%)); sky130_fd_sc_hd__lpflow_inputiso1p_1 A->X (extracted, tt: missed kit median rise_transition 16.16% (limit 10%)); sky130_fd_sc_hd__lpflow_inputiso1p_1 SLEEP->X (extracted, tt: missed kit median rise_transition 16.44% (limit 10%)); sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 A->X (plain, tt: missed kit median cell_rise 28.45% (limit 25%), kit median rise_transition 37.70% (limit 25%), kit median fall_transition 34.81% (limit 25%)); sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 SLEEP->X (plain, tt: missed kit median cell_rise 26.79% (limit 25%), kit median cell_fall 26.45% (limit 25%), kit median rise_transition 37.64% (limit 25%), kit median fall_transition 35.30% (limit 25%)); sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 A->X (extracted, tt: missed kit median cell_rise 13.28% (limit 10%), kit median rise_transition 23.54% (limit 10%), kit median fall_transition 17.62% (limit 10%)); sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 SLEEP->X (extracted, tt: missed kit median cell_rise 14.58% (limit 10%), kit median rise_transition 23.47% (limit 10%), kit median fall_transition 18.41% (limit 10%)); sky130_fd_sc_hd__nor2_1 A->Y (extracted, tt: missed kit median cell_rise 20.16% (limit 10%), kit median rise_transition 24.48% (limit 10%)); sky130_fd_sc_hd__nor2_1 B->Y (extracted, tt: missed kit median cell_rise 22.97% (limit 10%), kit median rise_transition 24.38% (limit 10%))

Sweep: 120 units (0 read back from an earlier run), 40560 transients (0 unit re-runs), 1044.7 s wall on 6 workers; ngspice CPU of the runs behind these results (read-back units included, as they ran) 5552.0 s, ngspice's own transient analysis time (its rusage figure, a wall-clock time, not CPU) 5459.4 s, 97.9% of the runs' wall time; peak memory of one ngspice run 84 MiB (GNU time). Each arc was probed first (the grid's corners at the nominal and the lowest supply, to fit its windows and steps): 48 probe units (0 read back), 612 transients, 145.2 ngspice CPU s, not counted above. The checks of each cell started when its units had ended, in the same pool, and ended 1759.5 s after the sweep. Whole job 2806.4 s; output folder 155.4 MiB.

Checks (each check's wall time, summed over its steps, which overlap when several cells are checked at once; and the CPU of its ngspice runs, from wait4; the library reads' OpenSTA and Yosys runs are not counted): kit 16.8 s wall, 0.0 s CPU (16 steps); library 5.3 s wall, 0.0 s CPU (16 steps); unseen 28608.0 s wall, 8093.4 s CPU (16 steps); playback 2556.0 s wall, 2550.5 s CPU (16 steps); timed_path 1061.0 s wall, 75.7 s CPU (24 steps).

## Coverage

| corner | netlist | cells | arcs published | arcs the kit lists |
|---|---|---|---|---|
| tt | plain | 8 | 10 | 12 |
| tt | extracted | 8 | 2 | 12 |

## Summary by cell, arc and table

Kit median: the median |error| against the kit's table on its own points (the specification's limit: 25% plain, 10% extracted); unseen: the worst ratio of the error to the specification's bound over points no table used (above 1 misses). Before / after: the run of 2026-12-17 / this run.

| cell | netlist | arc | table | kit median, before / after | unseen worst ratio, before / after | published, before / after |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | plain | A->Y | cell_rise | 10.60% / 10.60% | 0.228 / 0.228 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | plain | A->Y | cell_fall | 15.87% / 15.87% | 0.369 / 0.368 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | plain | A->Y | rise_transition | 10.44% / 10.45% | 0.222 / 0.224 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | plain | A->Y | fall_transition | 12.37% / 12.38% | 0.223 / 0.225 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | extracted | A->Y | cell_rise | 13.07% / 13.07% (miss) | 0.219 / 0.220 | no / no |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | extracted | A->Y | cell_fall | 9.78% / 9.78% | 0.272 / 0.272 | no / no |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | extracted | A->Y | rise_transition | 11.10% / 11.11% (miss) | 0.220 / 0.221 | no / no |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | extracted | A->Y | fall_transition | 7.39% / 7.40% | 0.217 / 0.218 | no / no |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | plain | A->Y | cell_rise | 8.24% / 8.22% | 0.290 / 0.290 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | plain | A->Y | cell_fall | 12.47% / 12.47% | 0.554 / 0.553 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | plain | A->Y | rise_transition | 9.50% / 9.51% | 0.291 / 0.287 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | plain | A->Y | fall_transition | 11.37% / 11.38% | 0.291 / 0.287 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | extracted | A->Y | cell_rise | 3.29% / 3.21% | 0.279 / 0.278 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | extracted | A->Y | cell_fall | 5.62% / 5.61% | 0.365 / 0.365 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | extracted | A->Y | rise_transition | 3.54% / 3.54% | 0.288 / 0.285 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | extracted | A->Y | fall_transition | 4.40% / 4.42% | 0.286 / 0.283 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | plain | A->X | cell_rise | 18.61% / 18.62% | 0.189 / 0.193 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | plain | A->X | cell_fall | 7.95% / 8.01% | 0.111 / 0.111 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | plain | A->X | rise_transition | 7.71% / 7.71% | 0.129 / 0.130 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | plain | A->X | fall_transition | 13.41% / 13.40% | 0.164 / 0.161 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | extracted | A->X | cell_rise | 3.21% / 3.21% | 0.164 / 0.167 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | extracted | A->X | cell_fall | 4.75% / 4.75% | 0.108 / 0.108 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | extracted | A->X | rise_transition | 0.65% / 0.65% | 0.110 / 0.109 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | extracted | A->X | fall_transition | 4.41% / 4.42% | 0.138 / 0.133 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | plain | A->X | cell_rise | 18.24% / 18.25% | 0.186 / 0.188 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | plain | A->X | cell_fall | 10.45% / 10.47% | 0.126 / 0.126 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | plain | A->X | rise_transition | 19.87% / 19.88% | 0.158 / 0.155 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | plain | A->X | fall_transition | 17.94% / 17.94% | 0.192 / 0.187 | yes / yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | extracted | A->X | cell_rise | 6.45% / 6.45% | 0.167 / 0.168 | no / no |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | extracted | A->X | cell_fall | 1.73% / 1.74% | 0.121 / 0.121 | no / no |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | extracted | A->X | rise_transition | 11.74% / 11.73% (miss) | 0.144 / 0.148 | no / no |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | extracted | A->X | fall_transition | 5.23% / 5.23% | 0.227 / 0.225 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | plain | A->X | cell_rise | 14.75% / 14.76% | 0.227 / 0.235 | yes / yes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | plain | A->X | cell_fall | 11.06% / 11.06% | 0.097 / 0.098 | yes / yes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | plain | A->X | rise_transition | 15.54% / 15.53% | 0.076 / 0.079 | yes / yes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | plain | A->X | fall_transition | 17.73% / 17.73% | 0.136 / 0.133 | yes / yes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | plain | SLEEP->X | cell_rise | 8.97% / 8.49% | 0.191 / 0.134 | yes / yes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | plain | SLEEP->X | cell_fall | 6.21% / 6.21% | 0.534 / 0.521 | yes / yes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | plain | SLEEP->X | rise_transition | 11.84% / 12.21% | 0.165 / 0.144 | yes / yes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | plain | SLEEP->X | fall_transition | 5.46% / 5.45% | 0.190 / 0.195 | yes / yes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | extracted | A->X | cell_rise | 9.79% / 9.80% | 0.167 / 0.171 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | extracted | A->X | cell_fall | 7.02% / 7.02% | 0.097 / 0.098 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | extracted | A->X | rise_transition | 19.12% / 19.12% (miss) | 0.057 / 0.060 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | extracted | A->X | fall_transition | 2.44% / 2.46% | 0.195 / 0.194 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | extracted | SLEEP->X | cell_rise | 12.64% / 13.81% (miss) | 0.163 / 0.120 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | extracted | SLEEP->X | cell_fall | 1.71% / 1.70% | 0.380 / 0.376 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | extracted | SLEEP->X | rise_transition | 18.70% / 18.39% (miss) | 0.157 / 0.122 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | extracted | SLEEP->X | fall_transition | 1.67% / 1.69% | 0.187 / 0.192 | no / no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | plain | A->X | cell_rise | 14.08% / 14.15% | 0.254 / 0.261 | yes / yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | plain | A->X | cell_fall | 11.00% / 11.00% | 0.101 / 0.100 | yes / yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | plain | A->X | rise_transition | 14.30% / 14.30% | 0.125 / 0.123 | yes / yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | plain | A->X | fall_transition | 16.60% / 16.59% | 0.154 / 0.151 | yes / yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | plain | SLEEP->X | cell_rise | 14.51% / 14.53% | 0.230 / 0.232 | yes / yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | plain | SLEEP->X | cell_fall | 13.42% / 12.71% | 0.105 / 0.080 | yes / yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | plain | SLEEP->X | rise_transition | 14.62% / 14.62% | 0.114 / 0.111 | yes / yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | plain | SLEEP->X | fall_transition | 16.46% / 16.45% | 0.134 / 0.122 | yes / yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | extracted | A->X | cell_rise | 6.95% / 6.95% | 0.188 / 0.190 | no / no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | extracted | A->X | cell_fall | 9.25% / 9.25% | 0.099 / 0.099 | no / no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | extracted | A->X | rise_transition | 16.16% / 16.16% (miss) | 0.104 / 0.096 | no / no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | extracted | A->X | fall_transition | 4.98% / 4.98% | 0.236 / 0.238 | no / no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | extracted | SLEEP->X | cell_rise | 6.63% / 6.62% | 0.178 / 0.179 | no / no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | extracted | SLEEP->X | cell_fall | 5.51% / 5.91% | 0.098 / 0.076 | no / no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | extracted | SLEEP->X | rise_transition | 16.44% / 16.44% (miss) | 0.098 / 0.089 | no / no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | extracted | SLEEP->X | fall_transition | 4.46% / 4.45% | 0.258 / 0.246 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | plain | A->X | cell_rise | 28.45% / 28.45% (miss) | 0.107 / 0.107 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | plain | A->X | cell_fall | 14.61% / 14.45% | 0.083 / 0.085 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | plain | A->X | rise_transition | 37.70% / 37.70% (miss) | 0.056 / 0.055 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | plain | A->X | fall_transition | 34.82% / 34.81% (miss) | 0.051 / 0.052 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | plain | SLEEP->X | cell_rise | 27.56% / 26.79% (miss) | 0.148 / 0.066 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | plain | SLEEP->X | cell_fall | 26.45% / 26.45% (miss) | 0.144 / 0.150 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | plain | SLEEP->X | rise_transition | 37.64% / 37.64% (miss) | 0.068 / 0.067 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | plain | SLEEP->X | fall_transition | 35.30% / 35.30% (miss) | 0.051 / 0.052 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | extracted | A->X | cell_rise | 13.28% / 13.28% (miss) | 0.093 / 0.093 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | extracted | A->X | cell_fall | 6.44% / 6.43% | 0.172 / 0.083 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | extracted | A->X | rise_transition | 23.52% / 23.54% (miss) | 0.051 / 0.047 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | extracted | A->X | fall_transition | 17.59% / 17.62% (miss) | 0.055 / 0.057 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | extracted | SLEEP->X | cell_rise | 16.04% / 14.58% (miss) | 0.186 / 0.068 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | extracted | SLEEP->X | cell_fall | 9.34% / 9.34% | 0.127 / 0.127 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | extracted | SLEEP->X | rise_transition | 23.44% / 23.47% (miss) | 0.065 / 0.056 | no / no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | extracted | SLEEP->X | fall_transition | 18.42% / 18.41% (miss) | 0.055 / 0.055 | no / no |
| sky130_fd_sc_hd__nor2_1 | plain | A->Y | cell_rise | 12.02% / 10.97% | 0.192 / 0.135 | yes / yes |
| sky130_fd_sc_hd__nor2_1 | plain | A->Y | cell_fall | 9.76% / 9.76% | 0.531 / 0.520 | yes / yes |
| sky130_fd_sc_hd__nor2_1 | plain | A->Y | rise_transition | 11.95% / 12.58% | 0.171 / 0.159 | yes / yes |
| sky130_fd_sc_hd__nor2_1 | plain | A->Y | fall_transition | 6.14% / 6.13% | 0.191 / 0.194 | yes / yes |
| sky130_fd_sc_hd__nor2_1 | plain | B->Y | cell_rise | 11.26% / 11.26% | 0.172 / 0.172 | yes / yes |
| sky130_fd_sc_hd__nor2_1 | plain | B->Y | cell_fall | 9.06% / 9.06% | 0.701 / 0.698 | yes / yes |
| sky130_fd_sc_hd__nor2_1 | plain | B->Y | rise_transition | 12.91% / 12.91% | 0.385 / 0.382 | yes / yes |
| sky130_fd_sc_hd__nor2_1 | plain | B->Y | fall_transition | 5.72% / 5.73% | 0.195 / 0.199 | yes / yes |
| sky130_fd_sc_hd__nor2_1 | extracted | A->Y | cell_rise | 18.09% / 20.16% (miss) | 0.166 / 0.122 | no / no |
| sky130_fd_sc_hd__nor2_1 | extracted | A->Y | cell_fall | 1.60% / 1.61% | 0.393 / 0.385 | no / no |
| sky130_fd_sc_hd__nor2_1 | extracted | A->Y | rise_transition | 24.50% / 24.48% (miss) | 0.163 / 0.129 | no / no |
| sky130_fd_sc_hd__nor2_1 | extracted | A->Y | fall_transition | 0.36% / 0.35% | 0.187 / 0.191 | no / no |
| sky130_fd_sc_hd__nor2_1 | extracted | B->Y | cell_rise | 22.97% / 22.97% (miss) | 0.164 / 0.164 | no / no |
| sky130_fd_sc_hd__nor2_1 | extracted | B->Y | cell_fall | 0.49% / 0.49% | 0.564 / 0.564 | no / no |
| sky130_fd_sc_hd__nor2_1 | extracted | B->Y | rise_transition | 24.38% / 24.38% (miss) | 0.245 / 0.242 | no / no |
| sky130_fd_sc_hd__nor2_1 | extracted | B->Y | fall_transition | 1.05% / 1.02% | 0.192 / 0.196 | no / no |

## Side file, worst ratio per supply interval

Crossing times read back from each side file at a supply drawn inside each interval between the characterised supplies (fixed seed), at points no table uses, against reference runs from the DC operating point; the worst ratio to the specification's bound over both edges and every fraction. Before, only the top interval was checked (at 1.75 V).

| cell, corner, netlist | arc and supply interval | worst ratio |
|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1__tt__plain | A->Y 1.700 to 1.800 V | 0.444 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1__tt__plain | A->Y 1.600 to 1.700 V | 0.440 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1__tt__plain | A->Y 1.500 to 1.600 V | 0.452 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1__tt__plain | A->Y 1.400 to 1.500 V | 0.297 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1__tt__extracted | A->Y 1.700 to 1.800 V | 0.405 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1__tt__extracted | A->Y 1.600 to 1.700 V | 0.381 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1__tt__extracted | A->Y 1.500 to 1.600 V | 0.408 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1__tt__extracted | A->Y 1.400 to 1.500 V | 0.231 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4__tt__plain | A->Y 1.700 to 1.800 V | 0.400 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4__tt__plain | A->Y 1.600 to 1.700 V | 0.395 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4__tt__plain | A->Y 1.500 to 1.600 V | 0.462 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4__tt__plain | A->Y 1.400 to 1.500 V | 0.346 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4__tt__extracted | A->Y 1.700 to 1.800 V | 0.390 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4__tt__extracted | A->Y 1.600 to 1.700 V | 0.386 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4__tt__extracted | A->Y 1.500 to 1.600 V | 0.373 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4__tt__extracted | A->Y 1.400 to 1.500 V | 0.275 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2__tt__plain | A->X 1.700 to 1.800 V | 0.183 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2__tt__plain | A->X 1.600 to 1.700 V | 0.157 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2__tt__plain | A->X 1.500 to 1.600 V | 0.149 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2__tt__plain | A->X 1.400 to 1.500 V | 0.112 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2__tt__extracted | A->X 1.700 to 1.800 V | 0.153 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2__tt__extracted | A->X 1.600 to 1.700 V | 0.139 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2__tt__extracted | A->X 1.500 to 1.600 V | 0.130 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2__tt__extracted | A->X 1.400 to 1.500 V | 0.101 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8__tt__plain | A->X 1.700 to 1.800 V | 0.154 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8__tt__plain | A->X 1.600 to 1.700 V | 0.135 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8__tt__plain | A->X 1.500 to 1.600 V | 0.127 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8__tt__plain | A->X 1.400 to 1.500 V | 0.101 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8__tt__extracted | A->X 1.700 to 1.800 V | 0.144 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8__tt__extracted | A->X 1.600 to 1.700 V | 0.125 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8__tt__extracted | A->X 1.500 to 1.600 V | 0.117 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8__tt__extracted | A->X 1.400 to 1.500 V | 0.094 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__plain | A->X 1.700 to 1.800 V | 0.279 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__plain | A->X 1.600 to 1.700 V | 0.193 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__plain | A->X 1.500 to 1.600 V | 0.167 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__plain | A->X 1.400 to 1.500 V | 0.118 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__plain | SLEEP->X 1.700 to 1.800 V | 0.528 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__plain | SLEEP->X 1.600 to 1.700 V | 0.524 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__plain | SLEEP->X 1.500 to 1.600 V | 0.476 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__plain | SLEEP->X 1.400 to 1.500 V | 0.315 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__extracted | A->X 1.700 to 1.800 V | 0.204 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__extracted | A->X 1.600 to 1.700 V | 0.160 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__extracted | A->X 1.500 to 1.600 V | 0.139 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__extracted | A->X 1.400 to 1.500 V | 0.100 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__extracted | SLEEP->X 1.700 to 1.800 V | 0.515 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__extracted | SLEEP->X 1.600 to 1.700 V | 0.515 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__extracted | SLEEP->X 1.500 to 1.600 V | 0.538 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__extracted | SLEEP->X 1.400 to 1.500 V | 0.258 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__plain | A->X 1.700 to 1.800 V | 0.285 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__plain | A->X 1.600 to 1.700 V | 0.194 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__plain | A->X 1.500 to 1.600 V | 0.166 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__plain | A->X 1.400 to 1.500 V | 0.120 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__plain | SLEEP->X 1.700 to 1.800 V | 0.240 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__plain | SLEEP->X 1.600 to 1.700 V | 0.177 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__plain | SLEEP->X 1.500 to 1.600 V | 0.153 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__plain | SLEEP->X 1.400 to 1.500 V | 0.112 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__extracted | A->X 1.700 to 1.800 V | 0.206 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__extracted | A->X 1.600 to 1.700 V | 0.160 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__extracted | A->X 1.500 to 1.600 V | 0.138 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__extracted | A->X 1.400 to 1.500 V | 0.104 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__extracted | SLEEP->X 1.700 to 1.800 V | 0.189 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__extracted | SLEEP->X 1.600 to 1.700 V | 0.152 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__extracted | SLEEP->X 1.500 to 1.600 V | 0.132 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__extracted | SLEEP->X 1.400 to 1.500 V | 0.100 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__plain | A->X 1.700 to 1.800 V | 0.103 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__plain | A->X 1.600 to 1.700 V | 0.103 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__plain | A->X 1.500 to 1.600 V | 0.099 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__plain | A->X 1.400 to 1.500 V | 0.094 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__plain | SLEEP->X 1.700 to 1.800 V | 0.144 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__plain | SLEEP->X 1.600 to 1.700 V | 0.106 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__plain | SLEEP->X 1.500 to 1.600 V | 0.077 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__plain | SLEEP->X 1.400 to 1.500 V | 0.138 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__extracted | A->X 1.700 to 1.800 V | 0.091 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__extracted | A->X 1.600 to 1.700 V | 0.091 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__extracted | A->X 1.500 to 1.600 V | 0.088 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__extracted | A->X 1.400 to 1.500 V | 0.083 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__extracted | SLEEP->X 1.700 to 1.800 V | 0.125 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__extracted | SLEEP->X 1.600 to 1.700 V | 0.100 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__extracted | SLEEP->X 1.500 to 1.600 V | 0.077 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__extracted | SLEEP->X 1.400 to 1.500 V | 0.091 |
| sky130_fd_sc_hd__nor2_1__tt__plain | A->Y 1.700 to 1.800 V | 0.528 |
| sky130_fd_sc_hd__nor2_1__tt__plain | A->Y 1.600 to 1.700 V | 0.523 |
| sky130_fd_sc_hd__nor2_1__tt__plain | A->Y 1.500 to 1.600 V | 0.476 |
| sky130_fd_sc_hd__nor2_1__tt__plain | A->Y 1.400 to 1.500 V | 0.312 |
| sky130_fd_sc_hd__nor2_1__tt__plain | B->Y 1.700 to 1.800 V | 0.541 |
| sky130_fd_sc_hd__nor2_1__tt__plain | B->Y 1.600 to 1.700 V | 0.576 |
| sky130_fd_sc_hd__nor2_1__tt__plain | B->Y 1.500 to 1.600 V | 0.527 |
| sky130_fd_sc_hd__nor2_1__tt__plain | B->Y 1.400 to 1.500 V | 0.586 |
| sky130_fd_sc_hd__nor2_1__tt__extracted | A->Y 1.700 to 1.800 V | 0.511 |
| sky130_fd_sc_hd__nor2_1__tt__extracted | A->Y 1.600 to 1.700 V | 0.511 |
| sky130_fd_sc_hd__nor2_1__tt__extracted | A->Y 1.500 to 1.600 V | 0.535 |
| sky130_fd_sc_hd__nor2_1__tt__extracted | A->Y 1.400 to 1.500 V | 0.259 |
| sky130_fd_sc_hd__nor2_1__tt__extracted | B->Y 1.700 to 1.800 V | 0.527 |
| sky130_fd_sc_hd__nor2_1__tt__extracted | B->Y 1.600 to 1.700 V | 0.552 |
| sky130_fd_sc_hd__nor2_1__tt__extracted | B->Y 1.500 to 1.600 V | 0.524 |
| sky130_fd_sc_hd__nor2_1__tt__extracted | B->Y 1.400 to 1.500 V | 0.365 |
