# The monitor study

Run: usable-droop monitor --out /work/runs/study-full --jobs 6 (started 2026-12-17T21:17:31), sample 'full', corners tt, ff, ss, plain netlists; 402 monitor runs and 405 method-(c) runs in 175 s wall on vm.

## Verdict

- Independent estimate of dVX (factor 2, sign): MISS at tt, ff, ss
- Quiet chains against OpenSTA (the specification's 10% on whole timed paths): 5 of 5 timed cases pass; not timed, no Liberty for a stage (UNMET.md): tt.isobufsrckapwr16

## The monitor

Delay line: sky130_fd_sc_hd__lpflow_clkinvkapwr_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_1; control gate sky130_fd_sc_hd__nor2_1 (CTRL low). MP1 4/0.15 um, MP2 1/0.15 um, MP3 1/0.15 um (pfet_01v8), MN1 1/0.15 um (nfet_01v8), CY 1000 fF, CX 20 fF.

| corner | VX quiet (V) | window CK->line (ps) | window NOR->line (ps) | VY at the read (V) | NOR output slew (ns) | VX range over the runs (V) | least VY at the read (V) | runs outside the useful range | dVX per ps of window change (mV/ps) | dVX per mV of Vnoise (mV/mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.2922 | 117.5 | 83.0 | 1.7987 | 0.0254 | 0.2766 to 0.5295 | 1.7810 | 0 (VX <= 0 or above VY - 0.5 V) | 4.093 (132 runs) | 0.369 (6 runs at the paper's setting) |
| ff | 0.2684 | 86.5 | 60.1 | 1.9497 | 0.0199 | 0.2565 to 0.4226 | 1.9308 | 0 (VX <= 0 or above VY - 0.5 V) | 5.355 (132 runs) | 0.346 (6 runs at the paper's setting) |
| ss | 0.3105 | 179.2 | 131.6 | 1.5977 | 0.0377 | 0.2947 to 0.6407 | 1.5843 | 0 (VX <= 0 or above VY - 0.5 V) | 2.638 (132 runs) | 0.202 (6 runs at the paper's setting) |

Netlists: tt: sky130_fd_sc_hd__lpflow_clkinvkapwr_1 plain, sky130_fd_sc_hd__nor2_1 plain; ff: sky130_fd_sc_hd__lpflow_clkinvkapwr_1 plain, sky130_fd_sc_hd__nor2_1 plain; ss: sky130_fd_sc_hd__lpflow_clkinvkapwr_1 plain, sky130_fd_sc_hd__nor2_1 plain.

VX is read as VX - VGND 20 ps before the clock's falling ramp starts (the end of the sampling period, before MN1 discharges CX); dVX = VX with noise - VX of the quiet run of the same corner.

## dVX against Vnoise

dVX in mV; rows Vnoise = dip + bump (mV); columns the flat top (ps). Trapezoid edges 20 ps; start measured from the clock's 50% crossing. All rows are in dvx.csv.

**tt, start -50 ps**

| Vnoise (mV) | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| 50 | -0.88 | -1.81 | 7.38 | 16.41 |
| 100 | -1.76 | -3.65 | 14.39 | 34.88 |
| 150 | -2.64 | -5.53 | 20.92 | 55.81 |
| 200 | -3.51 | -7.44 | 26.85 | 79.72 |
| 300 | -5.29 | -11.42 | 36.69 | 139.52 |
| 400 | -7.11 | -15.54 | 43.70 | 217.11 |

**tt, start +0 ps**

| Vnoise (mV) | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| 50 | 2.49 | 8.36 | 17.44 | 17.45 |
| 100 | 4.54 | 16.33 | 36.71 | 37.09 |
| 150 | 6.10 | 23.75 | 57.09 | 59.35 |
| 200 | 7.13 | 30.52 | 77.06 | 84.79 |
| 300 | 7.45 | 41.85 | 112.17 | 148.51 |
| 400 | 5.40 | 50.08 | 144.47 | 237.33 |

**tt, start +50 ps**

| Vnoise (mV) | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| 50 | 10.50 | 13.46 | 13.47 | 13.44 |
| 100 | 20.94 | 28.57 | 28.70 | 28.65 |
| 150 | 31.31 | 45.26 | 46.07 | 46.00 |
| 200 | 41.64 | 63.10 | 66.06 | 65.97 |
| 300 | 62.68 | 98.43 | 116.72 | 116.60 |
| 400 | 85.02 | 130.14 | 188.32 | 188.50 |

**tt, start +100 ps**

| Vnoise (mV) | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| 50 | 1.26 | 1.26 | 1.24 | 1.22 |
| 100 | 2.63 | 2.62 | 2.60 | 2.54 |
| 150 | 4.16 | 4.14 | 4.10 | 4.03 |
| 200 | 5.86 | 5.83 | 5.79 | 5.69 |
| 300 | 9.93 | 9.91 | 9.86 | 9.74 |
| 400 | 15.41 | 15.41 | 15.39 | 15.31 |

**tt, start +150 ps**

| Vnoise (mV) | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| 50 | -0.01 | -0.01 | -0.03 | -0.05 |
| 100 | -0.02 | -0.03 | -0.05 | -0.10 |
| 150 | -0.03 | -0.04 | -0.08 | -0.16 |
| 200 | -0.03 | -0.06 | -0.10 | -0.20 |
| 300 | -0.05 | -0.07 | -0.13 | -0.26 |
| 400 | -0.04 | -0.06 | -0.09 | -0.18 |

**tt, dip only and bump only** (start +0 ps, 100 ps)

| mode | amplitude (mV) | dVX (mV) |
|---|---|---|
| bump only | 25 | 8.68 |
| bump only | 50 | 17.87 |
| bump only | 75 | 27.51 |
| bump only | 100 | 37.47 |
| bump only | 150 | 57.34 |
| bump only | 200 | 75.28 |
| dip only | 25 | 8.29 |
| dip only | 50 | 17.04 |
| dip only | 75 | 26.26 |
| dip only | 100 | 35.95 |
| dip only | 150 | 56.49 |
| dip only | 200 | 77.77 |

**ff, start -50 ps**

| Vnoise (mV) | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| 50 | -0.89 | -1.07 | 9.62 | 11.25 |
| 100 | -1.75 | -2.27 | 19.22 | 23.73 |
| 150 | -2.59 | -3.58 | 28.68 | 37.68 |
| 200 | -3.41 | -5.01 | 37.92 | 53.34 |
| 300 | -5.02 | -8.19 | 55.89 | 91.26 |
| 400 | -6.62 | -11.81 | 73.30 | 141.71 |

**ff, start +0 ps**

| Vnoise (mV) | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| 50 | 5.08 | 10.69 | 12.35 | 12.32 |
| 100 | 9.98 | 21.39 | 26.00 | 25.95 |
| 150 | 14.66 | 31.98 | 41.20 | 41.14 |
| 200 | 19.08 | 42.39 | 58.25 | 58.18 |
| 300 | 26.97 | 62.83 | 99.52 | 99.42 |
| 400 | 33.27 | 82.82 | 153.96 | 154.28 |

**ff, start +50 ps**

| Vnoise (mV) | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| 50 | 5.75 | 5.74 | 5.73 | 5.70 |
| 100 | 12.10 | 12.07 | 12.04 | 12.00 |
| 150 | 19.11 | 19.08 | 19.05 | 18.99 |
| 200 | 26.96 | 26.93 | 26.89 | 26.80 |
| 300 | 45.68 | 45.78 | 45.73 | 45.62 |
| 400 | 69.13 | 70.69 | 70.64 | 70.51 |

**ff, start +100 ps**

| Vnoise (mV) | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| 50 | -0.00 | -0.01 | -0.02 | -0.04 |
| 100 | -0.02 | -0.03 | -0.05 | -0.10 |
| 150 | -0.04 | -0.05 | -0.08 | -0.15 |
| 200 | -0.04 | -0.06 | -0.10 | -0.19 |
| 300 | -0.05 | -0.08 | -0.14 | -0.26 |
| 400 | -0.06 | -0.09 | -0.15 | -0.29 |

**ff, start +150 ps**

| Vnoise (mV) | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| 50 | -0.01 | -0.02 | -0.03 | -0.05 |
| 100 | -0.02 | -0.03 | -0.05 | -0.10 |
| 150 | -0.03 | -0.04 | -0.08 | -0.15 |
| 200 | -0.04 | -0.06 | -0.10 | -0.19 |
| 300 | -0.05 | -0.08 | -0.14 | -0.27 |
| 400 | -0.05 | -0.08 | -0.15 | -0.30 |

**ff, dip only and bump only** (start +0 ps, 100 ps)

| mode | amplitude (mV) | dVX (mV) |
|---|---|---|
| bump only | 25 | 6.18 |
| bump only | 50 | 12.68 |
| bump only | 75 | 19.54 |
| bump only | 100 | 26.78 |
| bump only | 150 | 42.57 |
| bump only | 200 | 60.37 |
| dip only | 25 | 5.88 |
| dip only | 50 | 12.03 |
| dip only | 75 | 18.49 |
| dip only | 100 | 25.30 |
| dip only | 150 | 40.05 |
| dip only | 200 | 56.60 |

**ss, start -50 ps**

| Vnoise (mV) | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| 50 | -0.96 | -1.83 | 2.29 | 22.34 |
| 100 | -1.94 | -3.68 | 3.92 | 44.41 |
| 150 | -2.95 | -5.58 | 4.81 | 64.72 |
| 200 | -3.98 | -7.55 | 4.88 | 82.91 |
| 300 | -6.13 | -11.62 | 2.43 | 116.87 |
| 400 | -8.44 | -15.82 | -3.28 | 144.84 |

**ss, start +0 ps**

| Vnoise (mV) | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| 50 | -0.78 | 3.30 | 13.32 | 24.58 |
| 100 | -1.91 | 5.84 | 25.87 | 52.94 |
| 150 | -3.32 | 7.52 | 37.33 | 86.13 |
| 200 | -4.97 | 8.25 | 47.31 | 123.26 |
| 300 | -8.73 | 6.73 | 62.19 | 182.33 |
| 400 | -12.83 | 1.63 | 71.68 | 224.79 |

**ss, start +50 ps**

| Vnoise (mV) | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| 50 | 8.46 | 13.59 | 23.60 | 24.56 |
| 100 | 16.71 | 27.23 | 47.85 | 53.25 |
| 150 | 24.79 | 40.76 | 71.28 | 87.18 |
| 200 | 32.80 | 53.93 | 93.41 | 127.58 |
| 300 | 49.04 | 78.30 | 137.52 | 235.79 |
| 400 | 65.28 | 101.66 | 180.86 | 330.25 |

**ss, start +100 ps**

| Vnoise (mV) | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| 50 | 9.26 | 13.68 | 14.24 | 14.21 |
| 100 | 18.14 | 28.16 | 30.60 | 30.55 |
| 150 | 26.92 | 42.96 | 49.97 | 49.90 |
| 200 | 35.41 | 57.32 | 72.92 | 72.84 |
| 300 | 51.59 | 83.73 | 131.55 | 134.13 |
| 400 | 67.66 | 107.13 | 187.58 | 230.23 |

**ss, start +150 ps**

| Vnoise (mV) | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| 50 | 3.03 | 3.03 | 3.02 | 2.99 |
| 100 | 6.56 | 6.54 | 6.52 | 6.46 |
| 150 | 10.55 | 10.53 | 10.50 | 10.42 |
| 200 | 15.29 | 15.28 | 15.24 | 15.16 |
| 300 | 27.59 | 27.84 | 27.86 | 27.83 |
| 400 | 44.73 | 47.18 | 47.63 | 47.96 |

**ss, dip only and bump only** (start +0 ps, 100 ps)

| mode | amplitude (mV) | dVX (mV) |
|---|---|---|
| bump only | 25 | 6.89 |
| bump only | 50 | 13.47 |
| bump only | 75 | 19.69 |
| bump only | 100 | 25.44 |
| bump only | 150 | 35.06 |
| bump only | 200 | 41.69 |
| dip only | 25 | 6.59 |
| dip only | 50 | 13.16 |
| dip only | 75 | 19.70 |
| dip only | 100 | 26.22 |
| dip only | 150 | 39.08 |
| dip only | 200 | 51.53 |

## The independent estimate of dVX

Estimate = (the delay line's delay with the point's noise - without it, both by method c on the line alone: its stages driven by a linear ramp of the NOR output's slew, loaded by 2 fF for MP2's gate, the noise moved by the clock-to-NOR delay) x (CX's charging rate at the quiet window's close, in a quiet run with MP2 held on). A point whose |dVX| is under 5 mV is not judged. All points are in dvx_check.csv.

| corner | points | judged | not judged | failed | worst estimate/measured (point) | median abs error |
|---|---|---|---|---|---|---|
| tt | 132 | 88 | 44 | 13 | -0.083 (tt.both.s+0.w25.a75) | 29.1% |
| ff | 132 | 77 | 55 | 14 | 0.281 (ff.both.s-50.w25.a150) | 30.0% |
| ss | 132 | 110 | 22 | 13 | -0.012 (ss.both.s+0.w50.a75) | 15.9% |

Missed at tt: tt.both.s-50.w25.a150, tt.both.s-50.w25.a200, tt.both.s+0.w25.a75, tt.both.s+0.w25.a100, tt.both.s+0.w25.a150, tt.both.s+0.w25.a200, tt.both.s+0.w50.a25, tt.bump.s+0.w100.a25, tt.bump.s+0.w100.a50, tt.bump.s+0.w100.a75, tt.bump.s+0.w100.a100, tt.bump.s+0.w100.a150, tt.bump.s+0.w100.a200

Missed at ff: ff.both.s-50.w25.a150, ff.both.s-50.w25.a200, ff.both.s+0.w25.a25, ff.both.s+0.w25.a50, ff.both.s+0.w25.a75, ff.both.s+0.w25.a100, ff.both.s+0.w25.a150, ff.both.s+0.w25.a200, ff.bump.s+0.w100.a25, ff.bump.s+0.w100.a50, ff.bump.s+0.w100.a75, ff.bump.s+0.w100.a100, ff.bump.s+0.w100.a150, ff.bump.s+0.w100.a200

Missed at ss: ss.both.s-50.w25.a150, ss.both.s-50.w25.a200, ss.both.s+0.w50.a50, ss.both.s+0.w50.a75, ss.both.s+0.w50.a100, ss.both.s+0.w50.a150, ss.both.s+50.w25.a200, ss.bump.s+0.w100.a25, ss.bump.s+0.w100.a50, ss.bump.s+0.w100.a75, ss.bump.s+0.w100.a100, ss.bump.s+0.w100.a150, ss.bump.s+0.w100.a200

## Quiet chains: OpenSTA on the project's tt Liberty against method (c)

| case | status | OpenSTA (ns) | method c (ns) | error | reason |
|---|---|---|---|---|---|
| tt.example.rise | passed | 0.152111 | 0.142546 | +6.71% |  |
| tt.example.fall | passed | 0.133559 | 0.135080 | -1.13% |  |
| tt.monitor_line | passed | 0.086663 | 0.087100 | -0.50% |  |
| tt.mixed | passed | 0.391440 | 0.390164 | +0.33% |  |
| tt.clkbuf8 | passed | 0.264419 | 0.263340 | +0.41% |  |
| tt.isobufsrckapwr16 | no_liberty | n/a | 0.287783 | n/a | no tt Liberty with a timing arc for sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 |

## The paper's 1 GHz stimulus

- **tt**, Vnoise 100 mV (dip + equal bump), 100 ps flat top, 1 GHz clock, noise in every other cycle: resolved; sampling windows 117 to 128 ps against a half period of 500 ps; CX holds at most 0.03 mV and the line's output 0.000 V at a rising edge; noisy cycles' dVX 36.0, 36.2, 36.2 mV against 36.71 mV for a single edge
  - 50 ps flat top at 1 ns: resolved (dVX 15.8, 16.0, 16.1 mV)
  - 25 ps flat top at 1 ns: not resolved: a noisy cycle's dVX is 4.03 mV (at least 5 mV) (dVX 4.0, 4.3, 4.4 mV)
- **tt**, Vnoise 200 mV (dip + equal bump), 100 ps flat top, 1 GHz clock, noise in every other cycle: resolved; sampling windows 117 to 140 ps against a half period of 500 ps; CX holds at most 0.03 mV and the line's output 0.000 V at a rising edge; noisy cycles' dVX 76.2, 76.1, 76.1 mV against 77.06 mV for a single edge
  - 50 ps flat top at 1 ns: resolved (dVX 29.9, 30.0, 30.1 mV)
  - 25 ps flat top at 1 ns: resolved (dVX 6.6, 6.9, 7.0 mV)
- **ff**, Vnoise 100 mV (dip + equal bump), 100 ps flat top, 1 GHz clock, noise in every other cycle: resolved; sampling windows 87 to 92 ps against a half period of 500 ps; CX holds at most 0.00 mV and the line's output 0.000 V at a rising edge; noisy cycles' dVX 25.5, 25.7, 25.8 mV against 26.00 mV for a single edge
  - 50 ps flat top at 1 ns: resolved (dVX 21.0, 21.2, 21.2 mV)
  - 25 ps flat top at 1 ns: resolved (dVX 9.6, 9.8, 9.9 mV)
- **ff**, Vnoise 200 mV (dip + equal bump), 100 ps flat top, 1 GHz clock, noise in every other cycle: resolved; sampling windows 87 to 99 ps against a half period of 500 ps; CX holds at most 0.00 mV and the line's output 0.000 V at a rising edge; noisy cycles' dVX 57.7, 57.7, 57.8 mV against 58.25 mV for a single edge
  - 50 ps flat top at 1 ns: resolved (dVX 41.9, 42.0, 42.1 mV)
  - 25 ps flat top at 1 ns: resolved (dVX 18.7, 18.9, 18.9 mV)
- **ss**, Vnoise 100 mV (dip + equal bump), 100 ps flat top, 1 GHz clock, noise in every other cycle: resolved; sampling windows 179 to 192 ps against a half period of 500 ps; CX holds at most 0.50 mV and the line's output 0.000 V at a rising edge; noisy cycles' dVX 25.4, 25.3, 25.4 mV against 25.87 mV for a single edge
  - 50 ps flat top at 1 ns: resolved (dVX 5.5, 5.6, 5.7 mV)
  - 25 ps flat top at 1 ns: not resolved: a noisy cycle's dVX is -2.3 mV (at least 5 mV) (dVX -2.3, -2.1, -1.9 mV)
- **ss**, Vnoise 200 mV (dip + equal bump), 100 ps flat top, 1 GHz clock, noise in every other cycle: resolved; sampling windows 179 to 203 ps against a half period of 500 ps; CX holds at most 0.51 mV and the line's output 0.000 V at a rising edge; noisy cycles' dVX 46.8, 46.6, 46.5 mV against 47.31 mV for a single edge
  - 50 ps flat top at 1 ns: resolved (dVX 8.0, 8.1, 8.2 mV)
  - 25 ps flat top at 1 ns: not resolved: a noisy cycle's dVX is -5.32 mV (at least 5 mV) (dVX -5.3, -5.1, -4.9 mV)

Criteria (the project's own, [study.paper]): CX at most 5 mV and the line's output below 0.1 of the rail at every rising edge; each noisy cycle's dVX (against the mean of its quiet neighbours) at least 5 mV and within 10% of the single-edge dVX. The first of the 7 cycles carries no noise: it starts from the DC operating point.

## Time per method-(c) prediction

405 runs: median 0.83 CPU s and 0.84 s wall per prediction (one ngspice process each, model section included).

## Not built or not run

- The comparator of section 2's last paragraph (optional in the issue) is not built: there is no VOUT.
- The monitor's cells use the netlists listed under 'The monitor' (choice: plain); the pfet_01v8 and nfet_01v8 devices carry no AD/AS/PD/PS or SA/SB, and CY and CX are ideal capacitors.

Figures: dvx_tt.png, dvx_ff.png, dvx_ss.png, dvx_corners.png, paper_tt_100mV.png, paper_tt_200mV.png, paper_ff_100mV.png, paper_ff_200mV.png, paper_ss_100mV.png, paper_ss_200mV.png; tables: dvx.csv, dvx_check.csv.
