# Roster at tt: coverage, kit medians and unseen-point ratios

Made by `usable-droop run --cells all --jobs 7 --out /work/runs/roster`, started 2026-12-17T16:50:55+00:00, on the project's 8-core machine; this file holds the report's first line, its sweep figures, and its Coverage and Summary sections as the run wrote them (build/report.md; the full report, with every gate's row, was not committed).

Verdict: PASS for what was published; 12 arc(s) left out: sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y (extracted, tt: missed kit median); sky130_fd_sc_hd__lpflow_clkbufkapwr_8 A->X (extracted, tt: missed kit median); sky130_fd_sc_hd__lpflow_isobufsrc_1 A->X (extracted, tt: missed kit median); sky130_fd_sc_hd__lpflow_isobufsrc_1 SLEEP->X (extracted, tt: missed kit median); sky130_fd_sc_hd__lpflow_inputiso1p_1 A->X (extracted, tt: missed kit median); sky130_fd_sc_hd__lpflow_inputiso1p_1 SLEEP->X (extracted, tt: missed kit median); sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 A->X (plain, tt: missed kit median); sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 SLEEP->X (plain, tt: missed kit median); sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 A->X (extracted, tt: missed kit median); sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 SLEEP->X (extracted, tt: missed kit median); sky130_fd_sc_hd__nor2_1 A->Y (extracted, tt: missed kit median); sky130_fd_sc_hd__nor2_1 B->Y (extracted, tt: missed kit median)

Sweep: 120 units (0 read back from an earlier run), 29089 transients (112 unit re-runs), 1489.1 s wall on 7 workers; ngspice CPU of the runs behind these results (read-back units included, as they ran) 9745.8 s, 101.8% of it in the transient solve; peak memory of one ngspice run 99 MiB (GNU time). Whole job 8726.7 s; output folder 93.7 MiB.

Note on that line, added after the run: its "of it in the transient solve" divides ngspice's own
transient analysis time (rusage trantime, timed by ngspice's clock) by the CPU time wait4 gave, and
passes 100% here because the machine was loaded past its 8 cores for part of the run (the test suite ran
on two of them for 21 minutes); the code now words the figure that way. The whole job took 8727 s (145
minutes). Its progress lines, read during the run, showed the checks of lpflow_isobufsrckapwr_16 running
from before 17:49 to after 19:07, about 80 of those minutes: its reference runs take a 0.5 ps step over
windows of up to about 100 ns for its largest loads.

## Coverage

| corner | netlist | cells | arcs published | arcs the kit lists |
|---|---|---|---|---|
| tt | plain | 8 | 10 | 12 |
| tt | extracted | 8 | 2 | 12 |

## Summary by cell, arc and table

Kit median: the median |error| against the kit's table on its own points; unseen: the worst ratio of the error to the specification's bound over points no table used (above 1 misses).

| cell | netlist | arc | table | kit median | unseen, worst ratio | published |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | plain | A->Y | cell_rise | 10.60% | 0.228 | yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | plain | A->Y | cell_fall | 15.87% | 0.369 | yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | plain | A->Y | rise_transition | 10.44% | 0.222 | yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | plain | A->Y | fall_transition | 12.37% | 0.223 | yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | extracted | A->Y | cell_rise | 13.07% (miss) | 0.219 | no |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | extracted | A->Y | cell_fall | 9.78% | 0.272 | no |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | extracted | A->Y | rise_transition | 11.10% (miss) | 0.220 | no |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | extracted | A->Y | fall_transition | 7.39% | 0.217 | no |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | plain | A->Y | cell_rise | 8.24% | 0.290 | yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | plain | A->Y | cell_fall | 12.47% | 0.554 | yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | plain | A->Y | rise_transition | 9.50% | 0.291 | yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | plain | A->Y | fall_transition | 11.37% | 0.291 | yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | extracted | A->Y | cell_rise | 3.29% | 0.279 | yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | extracted | A->Y | cell_fall | 5.62% | 0.365 | yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | extracted | A->Y | rise_transition | 3.54% | 0.288 | yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | extracted | A->Y | fall_transition | 4.40% | 0.286 | yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | plain | A->X | cell_rise | 18.61% | 0.189 | yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | plain | A->X | cell_fall | 7.95% | 0.111 | yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | plain | A->X | rise_transition | 7.71% | 0.129 | yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | plain | A->X | fall_transition | 13.41% | 0.164 | yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | extracted | A->X | cell_rise | 3.21% | 0.164 | yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | extracted | A->X | cell_fall | 4.75% | 0.108 | yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | extracted | A->X | rise_transition | 0.65% | 0.110 | yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | extracted | A->X | fall_transition | 4.41% | 0.138 | yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | plain | A->X | cell_rise | 18.24% | 0.186 | yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | plain | A->X | cell_fall | 10.45% | 0.126 | yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | plain | A->X | rise_transition | 19.87% | 0.158 | yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | plain | A->X | fall_transition | 17.94% | 0.192 | yes |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | extracted | A->X | cell_rise | 6.45% | 0.167 | no |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | extracted | A->X | cell_fall | 1.73% | 0.121 | no |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | extracted | A->X | rise_transition | 11.74% (miss) | 0.144 | no |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | extracted | A->X | fall_transition | 5.23% | 0.227 | no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | plain | A->X | cell_rise | 14.75% | 0.227 | yes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | plain | A->X | cell_fall | 11.06% | 0.097 | yes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | plain | A->X | rise_transition | 15.54% | 0.076 | yes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | plain | A->X | fall_transition | 17.73% | 0.136 | yes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | plain | SLEEP->X | cell_rise | 8.97% | 0.191 | yes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | plain | SLEEP->X | cell_fall | 6.21% | 0.534 | yes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | plain | SLEEP->X | rise_transition | 11.84% | 0.165 | yes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | plain | SLEEP->X | fall_transition | 5.46% | 0.190 | yes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | extracted | A->X | cell_rise | 9.79% | 0.167 | no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | extracted | A->X | cell_fall | 7.02% | 0.097 | no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | extracted | A->X | rise_transition | 19.12% (miss) | 0.057 | no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | extracted | A->X | fall_transition | 2.44% | 0.195 | no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | extracted | SLEEP->X | cell_rise | 12.64% (miss) | 0.163 | no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | extracted | SLEEP->X | cell_fall | 1.71% | 0.380 | no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | extracted | SLEEP->X | rise_transition | 18.70% (miss) | 0.157 | no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | extracted | SLEEP->X | fall_transition | 1.67% | 0.187 | no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | plain | A->X | cell_rise | 14.08% | 0.254 | yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | plain | A->X | cell_fall | 11.00% | 0.101 | yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | plain | A->X | rise_transition | 14.30% | 0.125 | yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | plain | A->X | fall_transition | 16.60% | 0.154 | yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | plain | SLEEP->X | cell_rise | 14.51% | 0.230 | yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | plain | SLEEP->X | cell_fall | 13.42% | 0.105 | yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | plain | SLEEP->X | rise_transition | 14.62% | 0.114 | yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | plain | SLEEP->X | fall_transition | 16.46% | 0.134 | yes |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | extracted | A->X | cell_rise | 6.95% | 0.188 | no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | extracted | A->X | cell_fall | 9.25% | 0.099 | no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | extracted | A->X | rise_transition | 16.16% (miss) | 0.104 | no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | extracted | A->X | fall_transition | 4.98% | 0.236 | no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | extracted | SLEEP->X | cell_rise | 6.63% | 0.178 | no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | extracted | SLEEP->X | cell_fall | 5.51% | 0.098 | no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | extracted | SLEEP->X | rise_transition | 16.44% (miss) | 0.098 | no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | extracted | SLEEP->X | fall_transition | 4.46% | 0.258 | no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | plain | A->X | cell_rise | 28.45% (miss) | 0.107 | no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | plain | A->X | cell_fall | 14.61% | 0.083 | no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | plain | A->X | rise_transition | 37.70% (miss) | 0.056 | no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | plain | A->X | fall_transition | 34.82% (miss) | 0.051 | no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | plain | SLEEP->X | cell_rise | 27.56% (miss) | 0.148 | no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | plain | SLEEP->X | cell_fall | 26.45% (miss) | 0.144 | no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | plain | SLEEP->X | rise_transition | 37.64% (miss) | 0.068 | no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | plain | SLEEP->X | fall_transition | 35.30% (miss) | 0.051 | no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | extracted | A->X | cell_rise | 13.28% (miss) | 0.093 | no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | extracted | A->X | cell_fall | 6.44% | 0.172 | no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | extracted | A->X | rise_transition | 23.52% (miss) | 0.051 | no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | extracted | A->X | fall_transition | 17.59% (miss) | 0.055 | no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | extracted | SLEEP->X | cell_rise | 16.04% (miss) | 0.186 | no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | extracted | SLEEP->X | cell_fall | 9.34% | 0.127 | no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | extracted | SLEEP->X | rise_transition | 23.44% (miss) | 0.065 | no |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | extracted | SLEEP->X | fall_transition | 18.42% (miss) | 0.055 | no |
| sky130_fd_sc_hd__nor2_1 | plain | A->Y | cell_rise | 12.02% | 0.192 | yes |
| sky130_fd_sc_hd__nor2_1 | plain | A->Y | cell_fall | 9.76% | 0.531 | yes |
| sky130_fd_sc_hd__nor2_1 | plain | A->Y | rise_transition | 11.95% | 0.171 | yes |
| sky130_fd_sc_hd__nor2_1 | plain | A->Y | fall_transition | 6.14% | 0.191 | yes |
| sky130_fd_sc_hd__nor2_1 | plain | B->Y | cell_rise | 11.26% | 0.172 | yes |
| sky130_fd_sc_hd__nor2_1 | plain | B->Y | cell_fall | 9.06% | 0.701 | yes |
| sky130_fd_sc_hd__nor2_1 | plain | B->Y | rise_transition | 12.91% | 0.385 | yes |
| sky130_fd_sc_hd__nor2_1 | plain | B->Y | fall_transition | 5.72% | 0.195 | yes |
| sky130_fd_sc_hd__nor2_1 | extracted | A->Y | cell_rise | 18.09% (miss) | 0.166 | no |
| sky130_fd_sc_hd__nor2_1 | extracted | A->Y | cell_fall | 1.60% | 0.393 | no |
| sky130_fd_sc_hd__nor2_1 | extracted | A->Y | rise_transition | 24.50% (miss) | 0.163 | no |
| sky130_fd_sc_hd__nor2_1 | extracted | A->Y | fall_transition | 0.36% | 0.187 | no |
| sky130_fd_sc_hd__nor2_1 | extracted | B->Y | cell_rise | 22.97% (miss) | 0.164 | no |
| sky130_fd_sc_hd__nor2_1 | extracted | B->Y | cell_fall | 0.49% | 0.564 | no |
| sky130_fd_sc_hd__nor2_1 | extracted | B->Y | rise_transition | 24.38% (miss) | 0.245 | no |
| sky130_fd_sc_hd__nor2_1 | extracted | B->Y | fall_transition | 1.05% | 0.192 | no |

