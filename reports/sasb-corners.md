# The extracted netlists at ff and ss with and without the layout's SA/SB: kit medians

Kit median of |error| per table (cell_rise / cell_fall / rise_transition / fall_transition, %) of each extracted arc, at the nominal supply of each library, against the kit's file of that supply.

- *with SA/SB*: the whole-roster runs (`usable-droop run --corner ff --cells all --jobs 6`, started 2026-12-18T08:58, and `usable-droop run --corner ss --cells all --jobs 6`, started 2026-12-18T12:37; reports/roster-ff.md and reports/roster-ss.md);
- *without SA/SB*: `usable-droop run --corner ff|ss --cells all --kind extracted --supply-count 2 --checks kit --jobs 3` (started 2026-12-18 13:37, cores 2-4 and 5-7) in a copy of the source at commit 8589840 with ss added to project.toml [build] and tests/faults/sasb_at_reference_distance.patch applied (every device at sa = sb = 1.1 um, the models' reference distance: the same as writing no SA/SB). The grid and the nominal supply are the same; only the supplies below nominal differ (2 against 5), which the kit gate does not read.

## ff

| cell, arc | library | without SA/SB | with SA/SB |
|---|---|---|---|
| lpflow_clkinvkapwr_1 A->Y | ff | 22.6 / 6.4 / 20.8 / 5.4 | 9.1 / 3.6 / 13.7 / 3.6 |
| lpflow_clkinvkapwr_1 A->Y | ff_n40C_1v76 | 21.5 / 4.0 / 21.4 / 6.1 | 10.0 / 3.0 / 13.7 / 3.3 |
| lpflow_clkinvkapwr_1 A->Y | ff_n40C_1v65 | 21.2 / 5.3 / 24.8 / 6.4 | 10.9 / 2.5 / 14.3 / 2.6 |
| lpflow_clkinvkapwr_1 A->Y | ff_n40C_1v56 | 21.6 / 5.1 / 26.1 / 6.0 | 10.5 / 1.8 / 14.5 / 2.0 |
| lpflow_clkinvkapwr_4 A->Y | ff | 5.8 / 7.6 / 13.9 / 7.0 | 5.7 / 6.9 / 13.2 / 6.6 |
| lpflow_clkinvkapwr_4 A->Y | ff_n40C_1v76 | 3.6 / 6.6 / 12.1 / 6.6 | 4.4 / 5.9 / 11.1 / 6.4 |
| lpflow_clkinvkapwr_4 A->Y | ff_n40C_1v65 | 3.4 / 5.9 / 11.1 / 6.4 | 2.5 / 5.1 / 10.0 / 6.1 |
| lpflow_clkinvkapwr_4 A->Y | ff_n40C_1v56 | 4.2 / 5.2 / 10.4 / 6.2 | 2.4 / 4.6 / 9.6 / 5.8 |
| lpflow_clkbufkapwr_2 A->X | ff | 15.7 / 12.3 / 17.1 / 5.6 | 14.3 / 5.9 / 12.5 / 4.2 |
| lpflow_clkbufkapwr_2 A->X | ff_n40C_1v76 | 14.2 / 13.4 / 17.1 / 4.9 | 12.1 / 7.0 / 11.3 / 3.3 |
| lpflow_clkbufkapwr_2 A->X | ff_n40C_1v65 | 13.1 / 13.2 / 17.5 / 3.8 | 10.7 / 7.1 / 11.1 / 2.4 |
| lpflow_clkbufkapwr_2 A->X | ff_n40C_1v56 | 12.4 / 13.6 / 18.5 / 3.6 | 10.1 / 7.1 / 11.2 / 2.2 |
| lpflow_clkbufkapwr_8 A->X | ff | 2.6 / 7.5 / 1.1 / 13.3 | 3.7 / 6.8 / 2.1 / 12.3 |
| lpflow_clkbufkapwr_8 A->X | ff_n40C_1v76 | 1.9 / 7.5 / 1.6 / 11.1 | 1.5 / 6.6 / 0.7 / 10.7 |
| lpflow_clkbufkapwr_8 A->X | ff_n40C_1v65 | 2.4 / 7.9 / 2.3 / 10.2 | 1.5 / 5.7 / 1.6 / 9.8 |
| lpflow_clkbufkapwr_8 A->X | ff_n40C_1v56 | 2.9 / 8.3 / 3.0 / 9.1 | 2.3 / 5.6 / 2.0 / 9.7 |
| lpflow_isobufsrc_1 A->X | ff | 33.2 / 15.5 / 39.8 / 2.7 | 26.4 / 12.4 / 29.6 / 3.4 |
| lpflow_isobufsrc_1 SLEEP->X | ff | 27.2 / 11.4 / 38.9 / 2.3 | 19.3 / 14.2 / 28.9 / 3.0 |
| lpflow_isobufsrc_1 A->X | ff_n40C_1v76 | 30.8 / 17.1 / 38.4 / 3.0 | 23.2 / 14.1 / 27.2 / 5.2 |
| lpflow_isobufsrc_1 SLEEP->X | ff_n40C_1v76 | 26.6 / 12.1 / 37.2 / 3.8 | 17.9 / 14.9 / 26.2 / 4.9 |
| lpflow_isobufsrc_1 A->X | ff_n40C_1v65 | 30.1 / 18.2 / 38.9 / 4.5 | 21.9 / 14.9 / 26.5 / 7.2 |
| lpflow_isobufsrc_1 SLEEP->X | ff_n40C_1v65 | 26.8 / 13.5 / 38.4 / 4.2 | 17.3 / 15.5 / 26.0 / 5.5 |
| lpflow_isobufsrc_1 A->X | ff_n40C_1v56 | 28.8 / 18.8 / 40.0 / 7.0 | 20.6 / 15.4 / 26.1 / 9.8 |
| lpflow_isobufsrc_1 SLEEP->X | ff_n40C_1v56 | 27.9 / 14.2 / 38.9 / 3.4 | 17.5 / 16.3 / 25.3 / 5.0 |
| lpflow_inputiso1p_1 A->X | ff | 32.2 / 18.9 / 41.1 / 4.8 | 25.4 / 17.2 / 29.0 / 5.9 |
| lpflow_inputiso1p_1 SLEEP->X | ff | 36.3 / 14.3 / 41.5 / 7.4 | 27.3 / 13.1 / 29.2 / 7.6 |
| lpflow_inputiso1p_1 A->X | ff_n40C_1v76 | 28.8 / 21.3 / 38.4 / 6.8 | 21.5 / 18.1 / 25.7 / 8.5 |
| lpflow_inputiso1p_1 SLEEP->X | ff_n40C_1v76 | 30.3 / 16.2 / 38.9 / 7.2 | 23.3 / 15.8 / 25.7 / 8.7 |
| lpflow_inputiso1p_1 A->X | ff_n40C_1v65 | 26.8 / 21.4 / 38.4 / 8.7 | 19.5 / 18.7 / 24.4 / 10.7 |
| lpflow_inputiso1p_1 SLEEP->X | ff_n40C_1v65 | 28.3 / 18.2 / 38.6 / 8.8 | 21.3 / 17.2 / 24.4 / 10.8 |
| lpflow_inputiso1p_1 A->X | ff_n40C_1v56 | 25.1 / 22.2 / 38.9 / 11.2 | 18.4 / 20.0 / 23.3 / 13.3 |
| lpflow_inputiso1p_1 SLEEP->X | ff_n40C_1v56 | 27.7 / 20.3 / 39.1 / 11.8 | 19.6 / 18.6 / 23.5 / 13.5 |
| lpflow_isobufsrckapwr_16 A->X | ff | 4.4 / 20.5 / 10.1 / 10.8 | 3.4 / 13.4 / 9.2 / 11.1 |
| lpflow_isobufsrckapwr_16 SLEEP->X | ff | 6.1 / 12.6 / 9.9 / 11.7 | 5.0 / 12.5 / 8.8 / 12.1 |
| lpflow_isobufsrckapwr_16 A->X | ff_n40C_1v76 | 4.6 / 21.0 / 11.2 / 10.4 | 4.2 / 12.9 / 9.8 / 10.7 |
| lpflow_isobufsrckapwr_16 SLEEP->X | ff_n40C_1v76 | 5.8 / 12.7 / 11.1 / 11.6 | 5.2 / 12.6 / 9.6 / 11.8 |
| lpflow_isobufsrckapwr_16 A->X | ff_n40C_1v65 | 4.1 / 21.3 / 11.6 / 9.6 | 4.2 / 12.6 / 9.7 / 9.8 |
| lpflow_isobufsrckapwr_16 SLEEP->X | ff_n40C_1v65 | 5.1 / 10.2 / 11.6 / 10.3 | 4.8 / 9.9 / 9.4 / 10.5 |
| lpflow_isobufsrckapwr_16 A->X | ff_n40C_1v56 | 4.1 / 21.5 / 11.9 / 7.7 | 3.5 / 12.7 / 9.3 / 7.7 |
| lpflow_isobufsrckapwr_16 SLEEP->X | ff_n40C_1v56 | 4.3 / 9.9 / 11.7 / 8.9 | 4.0 / 9.7 / 8.9 / 9.1 |
| nor2_1 A->Y | ff | 33.5 / 9.1 / 46.8 / 2.0 | 23.1 / 13.6 / 34.2 / 2.9 |
| nor2_1 B->Y | ff | 34.0 / 13.5 / 46.6 / 2.3 | 23.6 / 17.9 / 34.0 / 2.8 |
| nor2_1 A->Y | ff_n40C_1v76 | 32.6 / 10.4 / 44.4 / 3.3 | 21.3 / 13.8 / 30.5 / 5.0 |
| nor2_1 B->Y | ff_n40C_1v76 | 34.5 / 13.3 / 45.2 / 4.0 | 22.8 / 17.4 / 31.3 / 5.4 |
| nor2_1 A->Y | ff_n40C_1v65 | 33.3 / 10.9 / 45.4 / 3.3 | 21.0 / 14.3 / 30.0 / 5.5 |
| nor2_1 B->Y | ff_n40C_1v65 | 36.2 / 13.0 / 45.5 / 4.3 | 22.4 / 17.1 / 30.0 / 5.3 |
| nor2_1 A->Y | ff_n40C_1v56 | 34.3 / 11.6 / 47.9 / 3.2 | 20.9 / 15.2 / 30.5 / 5.1 |
| nor2_1 B->Y | ff_n40C_1v56 | 38.2 / 13.0 / 46.9 / 4.0 | 23.1 / 17.0 / 29.8 / 4.6 |

## ss

| cell, arc | library | without SA/SB | with SA/SB |
|---|---|---|---|
| lpflow_clkinvkapwr_1 A->Y | ss | 2.8 / 19.1 / 2.3 / 17.9 | 6.5 / 14.1 / 6.5 / 14.0 |
| lpflow_clkinvkapwr_1 A->Y | ss_100C_1v40 | 4.8 / 23.1 / 3.4 / 23.0 | 5.1 / 16.5 / 5.8 / 17.3 |
| lpflow_clkinvkapwr_4 A->Y | ss | 11.5 / 12.4 / 13.0 / 8.7 | 9.2 / 11.5 / 13.6 / 8.2 |
| lpflow_clkinvkapwr_4 A->Y | ss_100C_1v40 | 8.0 / 15.2 / 12.9 / 12.6 | 8.9 / 14.0 / 13.8 / 11.5 |
| lpflow_clkbufkapwr_2 A->X | ss | 13.0 / 9.1 / 11.9 / 11.6 | 15.0 / 9.0 / 15.6 / 10.6 |
| lpflow_clkbufkapwr_2 A->X | ss_100C_1v40 | 13.2 / 9.9 / 9.4 / 14.6 | 15.0 / 11.4 / 14.8 / 13.4 |
| lpflow_clkbufkapwr_8 A->X | ss | 17.5 / 11.5 / 19.8 / 11.3 | 16.5 / 12.3 / 19.1 / 12.7 |
| lpflow_clkbufkapwr_8 A->X | ss_100C_1v40 | 18.9 / 12.2 / 19.9 / 13.2 | 17.0 / 13.5 / 18.7 / 13.9 |
| lpflow_isobufsrc_1 A->X | ss | 4.8 / 12.0 / 2.1 / 16.7 | 9.5 / 13.4 / 5.7 / 16.8 |
| lpflow_isobufsrc_1 SLEEP->X | ss | 1.9 / 15.9 / 2.1 / 12.9 | 7.0 / 13.5 / 6.1 / 10.8 |
| lpflow_isobufsrc_1 A->X | ss_100C_1v40 | 4.1 / 13.3 / 3.8 / 21.6 | 10.0 / 15.8 / 6.7 / 20.5 |
| lpflow_isobufsrc_1 SLEEP->X | ss_100C_1v40 | 3.9 / 20.4 / 3.7 / 18.9 | 7.0 / 17.6 / 5.9 / 17.0 |
| lpflow_inputiso1p_1 A->X | ss | 7.4 / 13.6 / 1.0 / 18.3 | 11.0 / 14.6 / 8.3 / 17.1 |
| lpflow_inputiso1p_1 SLEEP->X | ss | 5.7 / 13.4 / 1.0 / 18.7 | 9.9 / 14.9 / 8.4 / 17.1 |
| lpflow_inputiso1p_1 A->X | ss_100C_1v40 | 6.5 / 14.9 / 3.5 / 23.0 | 11.3 / 17.3 / 8.2 / 21.7 |
| lpflow_inputiso1p_1 SLEEP->X | ss_100C_1v40 | 4.8 / 14.4 / 3.6 / 22.6 | 10.3 / 17.4 / 8.4 / 21.3 |
| lpflow_isobufsrckapwr_16 A->X | ss | 26.7 / 12.9 / 29.8 / 24.5 | 23.8 / 17.8 / 28.2 / 25.1 |
| lpflow_isobufsrckapwr_16 SLEEP->X | ss | 23.6 / 24.8 / 29.8 / 24.9 | 22.9 / 25.4 / 28.2 / 25.5 |
| lpflow_isobufsrckapwr_16 A->X | ss_100C_1v40 | 27.6 / 11.7 / 29.0 / 24.5 | 24.4 / 17.9 / 26.6 / 25.2 |
| lpflow_isobufsrckapwr_16 SLEEP->X | ss_100C_1v40 | 23.2 / 25.2 / 29.0 / 25.0 | 22.3 / 25.1 / 26.6 / 25.7 |
| nor2_1 A->Y | ss | 6.3 / 18.9 / 6.6 / 15.7 | 4.4 / 15.0 / 3.4 / 12.5 |
| nor2_1 B->Y | ss | 7.1 / 18.0 / 6.3 / 10.9 | 3.8 / 14.7 / 3.6 / 9.2 |
| nor2_1 A->Y | ss_100C_1v40 | 8.9 / 23.5 / 8.8 / 22.6 | 4.6 / 19.1 / 3.6 / 19.5 |
| nor2_1 B->Y | ss_100C_1v40 | 9.4 / 22.9 / 8.6 / 19.8 | 4.1 / 18.9 / 4.1 / 16.7 |

