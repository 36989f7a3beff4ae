# The history effect: delay after a hold against the settled delay

Made by `python3 benchmarks/history_effect.py --jobs 2` at commit df88fe3, started 2026-12-18T05:03:54: each roster arc at tt, plain netlist, nominal supply, at four points of its refined grid (smallest slew with the smallest, middle and largest load; largest slew with the smallest load), each output edge after its input was held 0.25 to 30 ns at the opposite level, against the same edge from the DC operating point; a fixed 0.5 ps step in every run. The whole table, one row per arc, point, output edge and hold, is history-effect.csv; the figure history-effect.png. 'not settled': points whose output had not settled within the sweep's 1% of its rail when the measured edge started (the hold was shorter than the opposite edge), which are not measured.

Worst difference over the points, % of the settled delay (ps, the output edge):

| cell | arc | 0.25 ns | 0.5 ns | 1 ns | 2 ns | 5 ns | 10 ns | 30 ns |
|---|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr_1 | A->Y | -0.11% (-0.07 ps, fall), 2 not settled | -0.00% (-0.00 ps, fall), 2 not settled | -0.00% (-0.00 ps, rise), 2 not settled | -0.00% (-0.00 ps, rise), 2 not settled | -0.03% (-0.34 ps, fall) | -0.00% (-0.00 ps, fall) | -0.00% (-0.00 ps, rise) |
| lpflow_clkinvkapwr_4 | A->Y | -0.00% (-0.00 ps, fall), 2 not settled | +0.00% (+0.00 ps, rise), 2 not settled | -0.00% (-0.00 ps, rise), 2 not settled | -0.00% (-0.00 ps, rise), 2 not settled | -0.13% (-1.29 ps, fall) | -0.00% (-0.00 ps, fall) | -0.00% (-0.00 ps, rise) |
| lpflow_clkbufkapwr_2 | A->X | -0.16% (-0.15 ps, fall), 2 not settled | -0.00% (-0.00 ps, fall), 2 not settled | -0.00% (-0.00 ps, fall), 2 not settled | -0.00% (-0.00 ps, fall), 2 not settled | -0.23% (-1.83 ps, fall) | -0.00% (-0.00 ps, fall) | -0.00% (-0.00 ps, fall) |
| lpflow_clkbufkapwr_8 | A->X | -0.07% (-0.07 ps, rise), 2 not settled | -0.00% (-0.00 ps, rise), 2 not settled | -0.00% (-0.00 ps, rise), 2 not settled | -0.00% (-0.00 ps, rise), 2 not settled | -0.05% (-0.34 ps, fall) | -0.00% (-0.00 ps, fall) | -0.00% (-0.00 ps, rise) |
| lpflow_isobufsrc_1 | A->X | -0.01% (-0.01 ps, rise), 3 not settled | -0.31% (-0.33 ps, fall), 2 not settled | -0.75% (-9.80 ps, rise), 1 not settled | -0.00% (-0.00 ps, rise), 1 not settled | -0.71% (-2.50 ps, fall) | -0.00% (-0.00 ps, fall) | -0.00% (-0.00 ps, rise) |
| lpflow_isobufsrc_1 | SLEEP->X | -3.81% (-1.82 ps, rise), 3 not settled | -3.19% (-1.52 ps, rise), 2 not settled | -2.67% (-1.28 ps, rise), 1 not settled | -2.24% (-1.07 ps, rise), 1 not settled | -1.78% (-0.85 ps, rise) | -1.50% (-0.71 ps, rise) | -1.13% (-0.54 ps, rise) |
| lpflow_inputiso1p_1 | A->X | -3.57% (-1.40 ps, rise), 4 not settled | -0.04% (-0.01 ps, rise), 2 not settled | -0.00% (-0.00 ps, rise), 2 not settled | -0.81% (-10.13 ps, rise), 1 not settled | -0.60% (-4.29 ps, fall) | -0.00% (-0.00 ps, fall) | -0.00% (-0.00 ps, rise) |
| lpflow_inputiso1p_1 | SLEEP->X | -4.89% (-2.06 ps, rise), 4 not settled | -1.17% (-1.71 ps, fall), 2 not settled | -0.97% (-1.42 ps, fall), 2 not settled | -0.84% (-10.61 ps, rise), 1 not settled | -0.71% (-5.16 ps, fall) | -0.51% (-0.74 ps, fall) | -0.36% (-0.53 ps, fall) |
| lpflow_isobufsrckapwr_16 | A->X | -0.50% (-1.02 ps, rise), 3 not settled | -0.00% (-0.00 ps, fall), 2 not settled | -0.00% (-0.00 ps, fall), 2 not settled | -0.71% (-7.05 ps, rise), 1 not settled | -0.01% (-0.11 ps, fall) | -0.00% (-0.00 ps, fall) | -0.00% (-0.00 ps, fall) |
| lpflow_isobufsrckapwr_16 | SLEEP->X | -1.35% (-2.13 ps, rise), 2 not settled | -1.10% (-1.74 ps, rise), 2 not settled | -0.92% (-1.45 ps, rise), 2 not settled | -0.77% (-1.21 ps, rise), 1 not settled | -0.61% (-0.95 ps, rise) | -0.51% (-0.80 ps, rise) | -0.38% (-0.60 ps, rise) |
| nor2_1 | A->Y | -3.77% (-1.74 ps, rise), 3 not settled | -3.15% (-1.45 ps, rise), 2 not settled | -2.65% (-1.22 ps, rise), 1 not settled | -2.23% (-1.03 ps, rise), 1 not settled | -1.77% (-0.82 ps, rise) | -1.49% (-0.69 ps, rise) | -1.13% (-0.52 ps, rise) |
| nor2_1 | B->Y | -0.00% (-0.00 ps, fall), 3 not settled | -0.63% (-0.20 ps, fall), 2 not settled | -0.64% (-8.54 ps, rise), 1 not settled | -0.00% (-0.00 ps, rise), 1 not settled | -1.18% (-3.40 ps, fall) | -0.00% (-0.00 ps, fall) | -0.00% (-0.00 ps, fall) |
