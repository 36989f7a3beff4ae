# Extracted netlists with the layout's SA/SB: kit medians at tt

Before (plain, and extracted without SA/SB): `usable-droop run --cells all --jobs 6 --out /work/runs/roster17`, started 2026-12-18T04:38:02+00:00 (commit 8d13439). After (extracted with SA/SB measured from the layout; plain unchanged): `usable-droop run --cells all --jobs 6 --out /work/runs/roster8`, started 2026-12-18T08:17:36+00:00 (commit 445c603). Both on the project's 8-core machine, pinned to 6 of its cores; their full report.md and summary.json are bulk results and not committed.

Each cell is the kit median of |error| against the kit's table on its 7 x 7 points, signed median in brackets (positive: slower or longer than the kit), for cell_rise / cell_fall / rise_transition / fall_transition; `miss` marks a table past the specification's limit (25% plain, 10% extracted); 'in library' is whether the arc passed every gate and was published.

| cell | arc | plain | extracted, without SA/SB | in library | extracted, with SA/SB | in library |
|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 | A->X | 18.62% (-18.62) / 8.01% (-8.01) / 7.71% (-7.71) / 13.40% (-13.40) | 3.21% (-3.21) / 4.75% (+4.75) / 0.65% (-0.39) / 4.42% (-2.70) | yes | 2.90% (-2.90) / 1.51% (+1.22) / 4.75% (-4.75) / 3.19% (-2.33) | yes |
| lpflow_clkbufkapwr_8 | A->X | 18.25% (-18.25) / 10.47% (-10.47) / 19.88% (-19.88) / 17.94% (-17.94) | 6.45% (-6.45) / 1.74% (+0.07) / 11.73% (-11.73) miss / 5.23% (-4.85) | no | 5.31% (-5.31) / 1.76% (-1.76) / 11.16% (-11.16) miss / 6.05% (-6.05) | no |
| lpflow_clkinvkapwr_1 | A->Y | 10.60% (+9.10) / 15.87% (-15.87) / 10.45% (-1.99) / 12.38% (-12.38) | 13.07% (+13.07) miss / 9.78% (-9.78) / 11.11% (+11.11) miss / 7.40% (-7.40) | no | 4.50% (+4.50) / 4.59% (-4.59) / 4.57% (+4.57) / 4.02% (-4.02) | yes |
| lpflow_clkinvkapwr_4 | A->Y | 8.22% (-8.22) / 12.47% (-12.47) / 9.51% (-9.51) / 11.38% (-11.38) | 3.21% (-2.42) / 5.61% (-5.61) / 3.54% (-3.54) / 4.42% (-4.42) | yes | 3.71% (-3.29) / 4.10% (-4.10) / 4.28% (-4.28) / 4.26% (-4.26) | yes |
| lpflow_inputiso1p_1 | A->X | 14.15% (-13.79) / 11.00% (-11.00) / 14.30% (+5.61) / 16.59% (-16.59) | 6.95% (+4.58) / 9.25% (+9.25) / 16.16% (+16.16) miss / 4.98% (+2.59) | no | 1.47% (+0.68) / 7.07% (+7.07) / 6.24% (+6.24) / 3.29% (+3.29) | yes |
| lpflow_inputiso1p_1 | SLEEP->X | 14.53% (-11.07) / 12.71% (-12.71) / 14.62% (+5.68) / 16.45% (-16.45) | 6.62% (+6.62) / 5.91% (+5.91) / 16.44% (+16.44) miss / 4.45% (+3.10) | no | 1.91% (+1.91) / 5.85% (+5.85) / 6.29% (+6.29) / 3.67% (+3.67) | yes |
| lpflow_isobufsrc_1 | A->X | 14.76% (-11.05) / 11.06% (-11.06) / 15.53% (+5.34) / 17.73% (-17.73) | 9.80% (+9.66) / 7.02% (+7.02) / 19.12% (+19.12) miss / 2.46% (+0.69) | no | 4.89% (+4.89) / 4.51% (+4.51) / 10.49% (+10.49) miss / 2.12% (+2.12) | no |
| lpflow_isobufsrc_1 | SLEEP->X | 8.49% (+3.35) / 6.21% (-6.21) / 12.21% (+4.27) / 5.45% (-5.45) | 13.81% (+13.81) miss / 1.70% (+1.40) / 18.39% (+18.39) miss / 1.69% (+1.69) | no | 5.30% (+5.30) / 4.83% (+4.83) / 10.06% (+10.06) miss / 3.40% (+3.40) | no |
| lpflow_isobufsrckapwr_16 | A->X | 28.45% (-28.45) miss / 14.45% (-14.45) / 37.70% (-37.70) miss / 34.81% (-34.81) miss | 13.28% (-13.28) miss / 6.43% (+5.42) / 23.54% (-23.54) miss / 17.62% (-17.62) miss | no | 10.48% (-10.48) miss / 1.87% (-1.13) / 21.51% (-21.51) miss / 18.05% (-18.05) miss | no |
| lpflow_isobufsrckapwr_16 | SLEEP->X | 26.79% (-26.79) miss / 26.45% (-26.45) miss / 37.64% (-37.64) miss / 35.30% (-35.30) miss | 14.58% (-14.58) miss / 9.34% (-9.34) / 23.47% (-23.47) miss / 18.41% (-18.41) miss | no | 14.32% (-14.32) miss / 9.33% (-9.33) / 21.44% (-21.44) miss / 18.81% (-18.81) miss | no |
| nor2_1 | A->Y | 10.97% (+9.79) / 9.76% (-9.76) / 12.58% (+8.97) / 6.13% (-6.13) | 20.16% (+20.16) miss / 1.61% (-1.61) / 24.48% (+24.48) miss / 0.35% (-0.08) | no | 8.20% (+8.20) / 4.39% (+4.39) / 13.84% (+13.84) miss / 2.70% (+2.70) | no |
| nor2_1 | B->Y | 11.26% (+11.06) / 9.06% (-9.06) / 12.91% (+6.12) / 5.73% (-5.73) | 22.97% (+22.97) miss / 0.49% (-0.36) / 24.38% (+24.38) miss / 1.02% (+0.94) | no | 10.73% (+10.73) miss / 4.44% (+4.44) / 13.53% (+13.53) miss / 3.32% (+3.32) | no |

## SA and SB of each transistor

Made by `python3 benchmarks/layout_stress.py --out ...` at commit 445c603 (Magic 8.3, the kit's layouts). SA is the side of the smaller coordinate; a distance runs through a neighbouring gate to the diffusion's edge (BSIM4's definition); 'strips' is the number of pieces of constant distance a device's width was cut into (more than one: an irregular diffusion edge, averaged by BSIM4's form).

| cell | device | model | w (um) | l (um) | SA (um) | SB (um) | strips |
|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr_1 | X0 | pfet_01v8_hvt | 0.84 | 0.15 | 0.26 | 0.7 | 1 |
| lpflow_clkinvkapwr_1 | X1 | nfet_01v8 | 0.42 | 0.15 | 0.26 | 0.285 | 1 |
| lpflow_clkinvkapwr_1 | X2 | pfet_01v8_hvt | 0.84 | 0.15 | 0.68 | 0.28 | 1 |
| lpflow_clkinvkapwr_4 | X0 | pfet_01v8_hvt | 1 | 0.15 | 2.025 | 0.775 | 1 |
| lpflow_clkinvkapwr_4 | X1 | nfet_01v8 | 0.42 | 0.15 | 1.62 | 0.395 | 1 |
| lpflow_clkinvkapwr_4 | X2 | nfet_01v8 | 0.42 | 0.15 | 1.19 | 0.825 | 1 |
| lpflow_clkinvkapwr_4 | X3 | pfet_01v8_hvt | 1 | 0.15 | 1.595 | 1.205 | 1 |
| lpflow_clkinvkapwr_4 | X4 | pfet_01v8_hvt | 1 | 0.15 | 2.455 | 0.345 | 1 |
| lpflow_clkinvkapwr_4 | X5 | nfet_01v8 | 0.42 | 0.15 | 0.76 | 1.255 | 1 |
| lpflow_clkinvkapwr_4 | X6 | pfet_01v8_hvt | 1 | 0.15 | 0.305 | 2.495 | 1 |
| lpflow_clkinvkapwr_4 | X7 | nfet_01v8 | 0.42 | 0.15 | 0.33 | 1.685 | 1 |
| lpflow_clkinvkapwr_4 | X8 | pfet_01v8_hvt | 1 | 0.15 | 1.165 | 1.635 | 1 |
| lpflow_clkinvkapwr_4 | X9 | pfet_01v8_hvt | 1 | 0.15 | 0.735 | 2.065 | 1 |
| lpflow_clkbufkapwr_2 | X0 | pfet_01v8_hvt | 1 | 0.15 | 0.265 | 1.155 | 1 |
| lpflow_clkbufkapwr_2 | X1 | pfet_01v8_hvt | 1 | 0.15 | 1.16 | 0.26 | 1 |
| lpflow_clkbufkapwr_2 | X2 | nfet_01v8 | 0.42 | 0.15 | 0.265 | 1.155 | 1 |
| lpflow_clkbufkapwr_2 | X3 | pfet_01v8_hvt | 1 | 0.15 | 0.74 | 0.68 | 1 |
| lpflow_clkbufkapwr_2 | X4 | nfet_01v8 | 0.42 | 0.15 | 0.74 | 0.68 | 1 |
| lpflow_clkbufkapwr_2 | X5 | nfet_01v8 | 0.42 | 0.15 | 1.16 | 0.26 | 1 |
| lpflow_clkbufkapwr_8 | X0 | pfet_01v8_hvt | 1 | 0.15 | 0.695 | 3.705 | 1 |
| lpflow_clkbufkapwr_8 | X1 | pfet_01v8_hvt | 1 | 0.15 | 3.705 | 0.695 | 1 |
| lpflow_clkbufkapwr_8 | X2 | pfet_01v8_hvt | 1 | 0.15 | 3.275 | 1.125 | 1 |
| lpflow_clkbufkapwr_8 | X3 | pfet_01v8_hvt | 1 | 0.15 | 0.265 | 4.135 | 1 |
| lpflow_clkbufkapwr_8 | X4 | nfet_01v8 | 0.42 | 0.15 | 3.705 | 0.7 | 1 |
| lpflow_clkbufkapwr_8 | X5 | pfet_01v8_hvt | 1 | 0.15 | 2.845 | 1.555 | 1 |
| lpflow_clkbufkapwr_8 | X6 | nfet_01v8 | 0.42 | 0.15 | 3.275 | 1.13 | 1 |
| lpflow_clkbufkapwr_8 | X7 | pfet_01v8_hvt | 1 | 0.15 | 2.415 | 1.985 | 1 |
| lpflow_clkbufkapwr_8 | X8 | nfet_01v8 | 0.42 | 0.15 | 0.695 | 3.71 | 1 |
| lpflow_clkbufkapwr_8 | X9 | nfet_01v8 | 0.42 | 0.15 | 4.135 | 0.27 | 1 |
| lpflow_clkbufkapwr_8 | X10 | nfet_01v8 | 0.42 | 0.15 | 0.265 | 4.14 | 1 |
| lpflow_clkbufkapwr_8 | X11 | pfet_01v8_hvt | 1 | 0.15 | 1.985 | 2.415 | 1 |
| lpflow_clkbufkapwr_8 | X12 | pfet_01v8_hvt | 1 | 0.15 | 1.555 | 2.845 | 1 |
| lpflow_clkbufkapwr_8 | X13 | nfet_01v8 | 0.42 | 0.15 | 2.845 | 1.56 | 1 |
| lpflow_clkbufkapwr_8 | X14 | nfet_01v8 | 0.42 | 0.15 | 2.415 | 1.99 | 1 |
| lpflow_clkbufkapwr_8 | X15 | pfet_01v8_hvt | 1 | 0.15 | 1.125 | 3.275 | 1 |
| lpflow_clkbufkapwr_8 | X16 | nfet_01v8 | 0.42 | 0.15 | 1.985 | 2.42 | 1 |
| lpflow_clkbufkapwr_8 | X17 | pfet_01v8_hvt | 1 | 0.15 | 4.135 | 0.265 | 1 |
| lpflow_clkbufkapwr_8 | X18 | nfet_01v8 | 0.42 | 0.15 | 1.555 | 2.85 | 1 |
| lpflow_clkbufkapwr_8 | X19 | nfet_01v8 | 0.42 | 0.15 | 1.125 | 3.28 | 1 |
| lpflow_isobufsrc_1 | X0 | pfet_01v8_hvt | 1 | 0.15 | 0.776344 | 0.26 | 2 |
| lpflow_isobufsrc_1 | X1 | pfet_01v8_hvt | 0.42 | 0.15 | 0.26 | 1.16 | 1 |
| lpflow_isobufsrc_1 | X2 | pfet_01v8_hvt | 1 | 0.15 | 0.377214 | 0.62 | 2 |
| lpflow_isobufsrc_1 | X3 | nfet_01v8 | 0.65 | 0.15 | 0.467226 | 0.68 | 2 |
| lpflow_isobufsrc_1 | X4 | nfet_01v8 | 0.42 | 0.15 | 0.26 | 1.165 | 1 |
| lpflow_isobufsrc_1 | X5 | nfet_01v8 | 0.65 | 0.15 | 0.935344 | 0.26 | 2 |
| lpflow_inputiso1p_1 | X0 | nfet_01v8 | 0.42 | 0.15 | 0.68 | 0.745 | 1 |
| lpflow_inputiso1p_1 | X1 | nfet_01v8 | 0.42 | 0.15 | 0.26 | 1.165 | 1 |
| lpflow_inputiso1p_1 | X2 | nfet_01v8 | 0.65 | 0.15 | 0.558975 | 0.26 | 2 |
| lpflow_inputiso1p_1 | X3 | pfet_01v8_hvt | 0.42 | 0.15 | 0.62 | 0.825 | 1 |
| lpflow_inputiso1p_1 | X4 | pfet_01v8_hvt | 1 | 0.15 | 0.404093 | 0.34 | 2 |
| lpflow_inputiso1p_1 | X5 | pfet_01v8_hvt | 0.42 | 0.15 | 0.26 | 1.185 | 1 |
| lpflow_isobufsrckapwr_16 | X0 | pfet_01v8_hvt | 1 | 0.15 | 2.8 | 0.7 | 1 |
| lpflow_isobufsrckapwr_16 | X1 | pfet_01v8_hvt | 1 | 0.15 | 8 | 0.695 | 1 |
| lpflow_isobufsrckapwr_16 | X2 | nfet_01v8 | 0.65 | 0.15 | 3.2 | 0.28 | 1 |
| lpflow_isobufsrckapwr_16 | X3 | nfet_01v8 | 0.42 | 0.15 | 8 | 0.695 | 1 |
| lpflow_isobufsrckapwr_16 | X4 | nfet_01v8 | 0.42 | 0.15 | 5.42 | 3.275 | 1 |
| lpflow_isobufsrckapwr_16 | X5 | pfet_01v8_hvt | 1 | 0.15 | 2.38 | 1.12 | 1 |
| lpflow_isobufsrckapwr_16 | X6 | nfet_01v8 | 0.42 | 0.15 | 7.57 | 1.125 | 1 |
| lpflow_isobufsrckapwr_16 | X7 | pfet_01v8_hvt | 1 | 0.15 | 7.57 | 1.125 | 1 |
| lpflow_isobufsrckapwr_16 | X8 | nfet_01v8 | 0.65 | 0.15 | 0.26 | 3.22 | 1 |
| lpflow_isobufsrckapwr_16 | X9 | pfet_01v8_hvt | 1 | 0.15 | 1.96 | 1.54 | 1 |
| lpflow_isobufsrckapwr_16 | X10 | pfet_01v8_hvt | 1 | 0.15 | 1.555 | 7.14 | 1 |
| lpflow_isobufsrckapwr_16 | X11 | pfet_01v8_hvt | 1 | 0.15 | 7.14 | 1.555 | 1 |
| lpflow_isobufsrckapwr_16 | X12 | nfet_01v8 | 0.42 | 0.15 | 8.43 | 0.265 | 1 |
| lpflow_isobufsrckapwr_16 | X13 | pfet_01v8_hvt | 1 | 0.15 | 6.71 | 1.985 | 1 |
| lpflow_isobufsrckapwr_16 | X14 | nfet_01v8 | 0.42 | 0.15 | 1.555 | 7.14 | 1 |
| lpflow_isobufsrckapwr_16 | X15 | pfet_01v8_hvt | 1 | 0.15 | 1.54 | 1.96 | 1 |
| lpflow_isobufsrckapwr_16 | X16 | pfet_01v8_hvt | 1 | 0.15 | 5.42 | 3.275 | 1 |
| lpflow_isobufsrckapwr_16 | X17 | nfet_01v8 | 0.42 | 0.15 | 7.14 | 1.555 | 1 |
| lpflow_isobufsrckapwr_16 | X18 | nfet_01v8 | 0.42 | 0.15 | 6.71 | 1.985 | 1 |
| lpflow_isobufsrckapwr_16 | X19 | pfet_01v8_hvt | 1 | 0.15 | 4.995 | 3.7 | 1 |
| lpflow_isobufsrckapwr_16 | X20 | pfet_01v8_hvt | 1 | 0.15 | 1.12 | 2.38 | 1 |
| lpflow_isobufsrckapwr_16 | X21 | pfet_01v8_hvt | 1 | 0.15 | 6.28 | 2.415 | 1 |
| lpflow_isobufsrckapwr_16 | X22 | nfet_01v8 | 0.42 | 0.15 | 6.28 | 2.415 | 1 |
| lpflow_isobufsrckapwr_16 | X23 | nfet_01v8 | 0.65 | 0.15 | 0.27 | 0.28 | 1 |
| lpflow_isobufsrckapwr_16 | X24 | nfet_01v8 | 0.65 | 0.15 | 1.52 | 1.96 | 1 |
| lpflow_isobufsrckapwr_16 | X25 | nfet_01v8 | 0.42 | 0.15 | 5.85 | 2.845 | 1 |
| lpflow_isobufsrckapwr_16 | X26 | pfet_01v8_hvt | 1 | 0.15 | 0.28 | 0.27 | 1 |
| lpflow_isobufsrckapwr_16 | X27 | pfet_01v8_hvt | 1 | 0.15 | 0.7 | 2.8 | 1 |
| lpflow_isobufsrckapwr_16 | X28 | pfet_01v8_hvt | 1 | 0.15 | 1.125 | 7.57 | 1 |
| lpflow_isobufsrckapwr_16 | X29 | nfet_01v8 | 0.65 | 0.15 | 1.1 | 2.38 | 1 |
| lpflow_isobufsrckapwr_16 | X30 | pfet_01v8_hvt | 1 | 0.15 | 5.85 | 2.845 | 1 |
| lpflow_isobufsrckapwr_16 | X31 | pfet_01v8_hvt | 1 | 0.15 | 4.565 | 4.13 | 1 |
| lpflow_isobufsrckapwr_16 | X32 | nfet_01v8 | 0.65 | 0.15 | 2.78 | 0.7 | 1 |
| lpflow_isobufsrckapwr_16 | X33 | nfet_01v8 | 0.42 | 0.15 | 4.565 | 4.13 | 1 |
| lpflow_isobufsrckapwr_16 | X34 | nfet_01v8 | 0.42 | 0.15 | 1.125 | 7.57 | 1 |
| lpflow_isobufsrckapwr_16 | X35 | pfet_01v8_hvt | 1 | 0.15 | 4.135 | 4.56 | 1 |
| lpflow_isobufsrckapwr_16 | X36 | pfet_01v8_hvt | 1 | 0.15 | 3.705 | 4.99 | 1 |
| lpflow_isobufsrckapwr_16 | X37 | nfet_01v8 | 0.42 | 0.15 | 4.135 | 4.56 | 1 |
| lpflow_isobufsrckapwr_16 | X38 | nfet_01v8 | 0.42 | 0.15 | 3.705 | 4.99 | 1 |
| lpflow_isobufsrckapwr_16 | X39 | nfet_01v8 | 0.42 | 0.15 | 0.265 | 8.43 | 1 |
| lpflow_isobufsrckapwr_16 | X40 | pfet_01v8_hvt | 1 | 0.15 | 3.22 | 0.28 | 1 |
| lpflow_isobufsrckapwr_16 | X41 | pfet_01v8_hvt | 1 | 0.15 | 0.695 | 8 | 1 |
| lpflow_isobufsrckapwr_16 | X42 | pfet_01v8_hvt | 1 | 0.15 | 3.275 | 5.42 | 1 |
| lpflow_isobufsrckapwr_16 | X43 | nfet_01v8 | 0.65 | 0.15 | 0.68 | 2.8 | 1 |
| lpflow_isobufsrckapwr_16 | X44 | pfet_01v8_hvt | 1 | 0.15 | 2.845 | 5.85 | 1 |
| lpflow_isobufsrckapwr_16 | X45 | nfet_01v8 | 0.65 | 0.15 | 2.36 | 1.12 | 1 |
| lpflow_isobufsrckapwr_16 | X46 | nfet_01v8 | 0.65 | 0.15 | 1.94 | 1.54 | 1 |
| lpflow_isobufsrckapwr_16 | X47 | nfet_01v8 | 0.42 | 0.15 | 3.275 | 5.42 | 1 |
| lpflow_isobufsrckapwr_16 | X48 | nfet_01v8 | 0.42 | 0.15 | 2.845 | 5.85 | 1 |
| lpflow_isobufsrckapwr_16 | X49 | pfet_01v8_hvt | 1 | 0.15 | 0.28 | 3.22 | 1 |
| lpflow_isobufsrckapwr_16 | X50 | nfet_01v8 | 0.42 | 0.15 | 0.695 | 8 | 1 |
| lpflow_isobufsrckapwr_16 | X51 | nfet_01v8 | 0.42 | 0.15 | 4.995 | 3.7 | 1 |
| lpflow_isobufsrckapwr_16 | X52 | pfet_01v8_hvt | 1 | 0.15 | 2.415 | 6.28 | 1 |
| lpflow_isobufsrckapwr_16 | X53 | pfet_01v8_hvt | 1 | 0.15 | 8.43 | 0.265 | 1 |
| lpflow_isobufsrckapwr_16 | X54 | pfet_01v8_hvt | 1 | 0.15 | 0.265 | 8.43 | 1 |
| lpflow_isobufsrckapwr_16 | X55 | nfet_01v8 | 0.42 | 0.15 | 2.415 | 6.28 | 1 |
| lpflow_isobufsrckapwr_16 | X56 | pfet_01v8_hvt | 1 | 0.15 | 1.985 | 6.71 | 1 |
| lpflow_isobufsrckapwr_16 | X57 | nfet_01v8 | 0.42 | 0.15 | 1.985 | 6.71 | 1 |
| nor2_1 | X0 | pfet_01v8_hvt | 1 | 0.15 | 0.62 | 0.26 | 1 |
| nor2_1 | X1 | nfet_01v8 | 0.65 | 0.15 | 0.68 | 0.26 | 1 |
| nor2_1 | X2 | pfet_01v8_hvt | 1 | 0.15 | 0.26 | 0.62 | 1 |
| nor2_1 | X3 | nfet_01v8 | 0.65 | 0.15 | 0.26 | 0.68 | 1 |

| cell | devices in the kit's CDL | their (sa, sb, sd) (um) |
|---|---|---|
| lpflow_clkinvkapwr_1 | 2 | (0.265, 0.265, 0.28) |
| lpflow_clkinvkapwr_4 | 2 | (0.265, 0.265, 0.28) |
| lpflow_clkbufkapwr_2 | 4 | (0.265, 0.265, 0.28) |
| lpflow_clkbufkapwr_8 | 4 | (0.265, 0.265, 0.28) |
| lpflow_isobufsrc_1 | 6 | (0.265, 0.265, 0.28) |
| lpflow_inputiso1p_1 | 6 | (0.265, 0.265, 0.28) |
| lpflow_isobufsrckapwr_16 | 10 | (0.265, 0.265, 0.28) |
| nor2_1 | 4 | (0.265, 0.265, 0.28) |

## What was not built, and why

- **No third netlist kind (the plain netlist with the kit CDL's SA/SB).** Not added and not run. The CDL
  gives every device of every roster cell the same sa = sb = 0.265 um (sd = 0.28 um, with the parallel
  fingers written as m = 2, 4, ...), while the layouts measured above give 0.26 to 8.43 um, because a
  finger inside a shared diffusion is far from the diffusion's edge; a kind carrying one guessed value
  for every device would add a whole sweep per corner and stand for no layout. The plain netlist stays
  the kit's SPICE as shipped.
- **No interconnect resistance.** The issue's optional part 4 was not built or measured here; the
  extracted netlist holds capacitances only.
- **What still misses** follows the rising edge and the x16 cell: lpflow_clkbufkapwr_8, lpflow_isobufsrc_1
  and nor2_1 miss on rise_transition (10.06% to 13.84%, the extracted netlists slower than the kit
  except lpflow_clkbufkapwr_8, faster), lpflow_isobufsrckapwr_16 on cell_rise and both transitions
  (faster than the kit by 10.5 to 21.5%). UNMET.md lists each with its figures.
