# The monitor study

Run: usable-droop monitor --out /work/runs/study-full --jobs 6 (started 2026-12-17T21:31:21), sample 'full', corners tt, ff, ss, plain netlists; 420 monitor runs and 405 method-(c) runs in 184 s wall on vm.

## Verdict

- Independent estimate of dVX (factor 2, sign): MISS at tt, ff, ss
- Quiet chains against OpenSTA (the specification's 10% on whole timed paths): 5 of 5 timed cases pass; not timed, no Liberty for a stage (UNMET.md): tt.isobufsrckapwr16

## The monitor

Delay line: sky130_fd_sc_hd__lpflow_clkinvkapwr_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_1; control gate sky130_fd_sc_hd__nor2_1 (CTRL low). MP1 4/0.15 um, MP2 1/0.15 um, MP3 1/0.15 um (pfet_01v8), MN1 1/0.15 um (nfet_01v8), CY 1000 fF, CX 20 fF.

| corner | VX quiet (V) | window CK->line (ps) | window NOR->line (ps) | VY at the read (V) | NOR output slew (ns) | VX range over the runs (V) | least VY at the read (V) | runs outside the useful range | dVX per ps of window change (mV/ps) | dVX per mV of Vnoise (mV/mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.2394 | 117.5 | 83.0 | 1.7987 | 0.0254 | 0.2245 to 0.5295 | 1.7810 | 0 (VX <= 0 or above VY - 0.5 V) | 4.079 (132 runs) | 0.372 (6 runs at the paper's setting) |
| ff | 0.2098 | 86.5 | 60.1 | 1.9497 | 0.0199 | 0.1989 to 0.4226 | 1.9308 | 0 (VX <= 0 or above VY - 0.5 V) | 5.280 (132 runs) | 0.340 (6 runs at the paper's setting) |
| ss | 0.2628 | 179.2 | 131.6 | 1.5977 | 0.0377 | 0.2475 to 0.6407 | 1.5843 | 0 (VX <= 0 or above VY - 0.5 V) | 2.634 (132 runs) | 0.202 (6 runs at the paper's setting) |

Netlists: tt: sky130_fd_sc_hd__lpflow_clkinvkapwr_1 plain, sky130_fd_sc_hd__nor2_1 plain; ff: sky130_fd_sc_hd__lpflow_clkinvkapwr_1 plain, sky130_fd_sc_hd__nor2_1 plain; ss: sky130_fd_sc_hd__lpflow_clkinvkapwr_1 plain, sky130_fd_sc_hd__nor2_1 plain.

VX is VX - VGND read at the end of the sampling window (the delay line's output crossing half the rail, MP2 opening), in each run; dVX = VX with noise - VX of the quiet run of the same corner. The held sample, 20 ps before the clock's falling ramp starts (before MN1 discharges CX), is in dvx.csv too (vx_held_v, dvx_held_v); the useful range is judged on both readings.

## dVX against Vnoise

dVX in mV; rows Vnoise = dip + bump (mV); columns the flat top (ps). Trapezoid edges 20 ps; start measured from the clock's 50% crossing. All rows are in dvx.csv.

**tt, start -50 ps**

| Vnoise (mV) | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| 50 | -0.79 | -1.72 | 7.49 | 16.39 |
| 100 | -1.59 | -3.48 | 14.61 | 34.80 |
| 150 | -2.38 | -5.27 | 21.23 | 55.64 |
| 200 | -3.19 | -7.10 | 27.24 | 79.38 |
| 300 | -4.81 | -10.92 | 37.25 | 138.43 |
| 400 | -6.48 | -14.89 | 44.43 | 220.91 |

**tt, start +0 ps**

| Vnoise (mV) | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| 50 | 2.50 | 8.40 | 17.46 | 17.36 |
| 100 | 4.55 | 16.37 | 37.14 | 36.85 |
| 150 | 6.12 | 23.81 | 58.09 | 58.92 |
| 200 | 7.15 | 30.59 | 78.60 | 84.08 |
| 300 | 7.49 | 41.94 | 112.90 | 146.81 |
| 400 | 5.44 | 50.18 | 145.14 | 233.53 |

**tt, start +50 ps**

| Vnoise (mV) | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| 50 | 10.67 | 13.39 | 13.35 | 13.35 |
| 100 | 21.20 | 28.75 | 28.43 | 28.43 |
| 150 | 31.62 | 45.96 | 45.58 | 45.58 |
| 200 | 42.01 | 64.43 | 65.28 | 65.28 |
| 300 | 63.16 | 100.24 | 114.90 | 114.90 |
| 400 | 85.45 | 131.12 | 184.63 | 184.63 |

**tt, start +100 ps**

| Vnoise (mV) | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| 50 | 0.82 | 0.82 | 0.82 | 0.82 |
| 100 | 1.69 | 1.69 | 1.69 | 1.69 |
| 150 | 2.62 | 2.62 | 2.62 | 2.62 |
| 200 | 3.63 | 3.63 | 3.63 | 3.63 |
| 300 | 5.88 | 5.88 | 5.88 | 5.88 |
| 400 | 8.54 | 8.54 | 8.54 | 8.54 |

**tt, start +150 ps**

| Vnoise (mV) | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| 50 | 0.00 | 0.00 | 0.00 | 0.00 |
| 100 | 0.00 | 0.00 | 0.00 | 0.00 |
| 150 | 0.00 | 0.00 | 0.00 | 0.00 |
| 200 | 0.00 | 0.00 | 0.00 | 0.00 |
| 300 | 0.00 | 0.00 | 0.00 | 0.00 |
| 400 | 0.00 | 0.00 | 0.00 | 0.00 |

**tt, dip only and bump only** (start +0 ps, 100 ps)

| mode | amplitude (mV) | dVX (mV) |
|---|---|---|
| bump only | 25 | 8.08 |
| bump only | 50 | 16.93 |
| bump only | 75 | 26.54 |
| bump only | 100 | 36.76 |
| bump only | 150 | 57.88 |
| bump only | 200 | 76.22 |
| dip only | 25 | 8.81 |
| dip only | 50 | 18.09 |
| dip only | 75 | 27.80 |
| dip only | 100 | 37.91 |
| dip only | 150 | 58.92 |
| dip only | 200 | 80.08 |

**ff, start -50 ps**

| Vnoise (mV) | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| 50 | -0.77 | -0.94 | 10.00 | 11.16 |
| 100 | -1.51 | -2.03 | 19.91 | 23.54 |
| 150 | -2.24 | -3.23 | 29.50 | 37.38 |
| 200 | -2.97 | -4.54 | 38.85 | 52.90 |
| 300 | -4.37 | -7.52 | 57.09 | 90.42 |
| 400 | -5.77 | -10.93 | 74.70 | 140.05 |

**ff, start +0 ps**

| Vnoise (mV) | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| 50 | 5.12 | 10.96 | 12.13 | 12.13 |
| 100 | 10.03 | 21.85 | 25.54 | 25.54 |
| 150 | 14.72 | 32.45 | 40.49 | 40.49 |
| 200 | 19.17 | 42.86 | 57.26 | 57.26 |
| 300 | 27.08 | 63.36 | 97.79 | 97.79 |
| 400 | 33.40 | 83.34 | 151.41 | 151.41 |

**ff, start +50 ps**

| Vnoise (mV) | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| 50 | 5.46 | 5.46 | 5.46 | 5.46 |
| 100 | 11.51 | 11.51 | 11.51 | 11.51 |
| 150 | 18.22 | 18.22 | 18.22 | 18.22 |
| 200 | 25.74 | 25.74 | 25.74 | 25.74 |
| 300 | 43.79 | 43.78 | 43.78 | 43.78 |
| 400 | 69.18 | 67.34 | 67.34 | 67.34 |

**ff, start +100 ps**

| Vnoise (mV) | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| 50 | 0.00 | 0.00 | 0.00 | 0.00 |
| 100 | 0.00 | 0.00 | 0.00 | 0.00 |
| 150 | 0.00 | 0.00 | 0.00 | 0.00 |
| 200 | 0.00 | 0.00 | 0.00 | 0.00 |
| 300 | 0.00 | 0.00 | 0.00 | 0.00 |
| 400 | 0.00 | 0.00 | 0.00 | 0.00 |

**ff, start +150 ps**

| Vnoise (mV) | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| 50 | 0.00 | 0.00 | 0.00 | 0.00 |
| 100 | 0.00 | 0.00 | 0.00 | 0.00 |
| 150 | 0.00 | 0.00 | 0.00 | 0.00 |
| 200 | 0.00 | 0.00 | 0.00 | 0.00 |
| 300 | 0.00 | 0.00 | 0.00 | 0.00 |
| 400 | 0.00 | 0.00 | 0.00 | 0.00 |

**ff, dip only and bump only** (start +0 ps, 100 ps)

| mode | amplitude (mV) | dVX (mV) |
|---|---|---|
| bump only | 25 | 5.49 |
| bump only | 50 | 11.27 |
| bump only | 75 | 17.37 |
| bump only | 100 | 23.82 |
| bump only | 150 | 37.88 |
| bump only | 200 | 53.74 |
| dip only | 25 | 6.34 |
| dip only | 50 | 12.98 |
| dip only | 75 | 19.95 |
| dip only | 100 | 27.28 |
| dip only | 150 | 43.18 |
| dip only | 200 | 60.97 |

**ss, start -50 ps**

| Vnoise (mV) | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| 50 | -0.90 | -1.76 | 2.36 | 22.93 |
| 100 | -1.82 | -3.56 | 4.06 | 45.06 |
| 150 | -2.76 | -5.40 | 5.02 | 65.34 |
| 200 | -3.74 | -7.30 | 5.15 | 83.65 |
| 300 | -5.78 | -11.25 | 2.83 | 117.67 |
| 400 | -7.98 | -15.34 | -2.75 | 145.62 |

**ss, start +0 ps**

| Vnoise (mV) | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| 50 | -0.78 | 3.31 | 13.37 | 24.52 |
| 100 | -1.90 | 5.86 | 25.95 | 52.73 |
| 150 | -3.31 | 7.54 | 37.42 | 85.69 |
| 200 | -4.95 | 8.28 | 47.41 | 125.13 |
| 300 | -8.71 | 6.77 | 62.32 | 183.36 |
| 400 | -12.79 | 1.69 | 71.83 | 225.68 |

**ss, start +50 ps**

| Vnoise (mV) | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| 50 | 8.47 | 13.64 | 24.12 | 24.51 |
| 100 | 16.74 | 27.30 | 48.44 | 53.06 |
| 150 | 24.83 | 40.85 | 71.74 | 86.72 |
| 200 | 32.85 | 54.03 | 93.90 | 126.68 |
| 300 | 49.11 | 78.41 | 137.98 | 234.00 |
| 400 | 65.35 | 101.79 | 181.15 | 333.49 |

**ss, start +100 ps**

| Vnoise (mV) | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| 50 | 9.38 | 14.12 | 14.15 | 14.15 |
| 100 | 18.35 | 29.22 | 30.35 | 30.35 |
| 150 | 27.22 | 44.04 | 49.42 | 49.42 |
| 200 | 35.79 | 58.26 | 71.88 | 71.88 |
| 300 | 52.14 | 84.50 | 133.31 | 131.21 |
| 400 | 68.25 | 108.01 | 190.30 | 222.96 |

**ss, start +150 ps**

| Vnoise (mV) | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| 50 | 2.75 | 2.75 | 2.75 | 2.75 |
| 100 | 5.90 | 5.90 | 5.90 | 5.90 |
| 150 | 9.43 | 9.43 | 9.43 | 9.43 |
| 200 | 13.53 | 13.53 | 13.53 | 13.53 |
| 300 | 23.98 | 23.98 | 23.98 | 23.98 |
| 400 | 39.20 | 39.20 | 39.20 | 39.20 |

**ss, dip only and bump only** (start +0 ps, 100 ps)

| mode | amplitude (mV) | dVX (mV) |
|---|---|---|
| bump only | 25 | 6.92 |
| bump only | 50 | 13.53 |
| bump only | 75 | 19.76 |
| bump only | 100 | 25.52 |
| bump only | 150 | 35.16 |
| bump only | 200 | 41.81 |
| dip only | 25 | 6.62 |
| dip only | 50 | 13.21 |
| dip only | 75 | 19.77 |
| dip only | 100 | 26.30 |
| dip only | 150 | 39.17 |
| dip only | 200 | 51.63 |

## The independent estimate of dVX

Estimate = (the delay line's delay with the point's noise - without it, both by method c on the line alone: its stages driven by a linear ramp of the NOR output's slew, loaded by 2 fF for MP2's gate, the noise moved by the clock-to-NOR delay) x (CX's charging rate at the quiet window's close, in a quiet run with MP2 held on). A point whose |dVX| is under 5 mV is not judged. All points are in dvx_check.csv.

| corner | points | judged | not judged | failed | worst estimate/measured (point) | median abs error |
|---|---|---|---|---|---|---|
| tt | 132 | 83 | 49 | 20 | -0.083 (tt.both.s+0.w25.a75) | 28.7% |
| ff | 132 | 75 | 57 | 13 | 0.336 (ff.both.s-50.w25.a200) | 28.9% |
| ss | 132 | 112 | 20 | 15 | -0.344 (ss.both.s-50.w100.a75) | 24.4% |

Missed at tt: tt.both.s-50.w25.a200, tt.both.s+0.w25.a75, tt.both.s+0.w25.a100, tt.both.s+0.w25.a150, tt.both.s+0.w25.a200, tt.both.s+0.w50.a25, tt.both.s+100.w25.a150, tt.both.s+100.w25.a200, tt.both.s+100.w50.a150, tt.both.s+100.w50.a200, tt.both.s+100.w100.a150, tt.both.s+100.w100.a200, tt.both.s+100.w200.a150, tt.both.s+100.w200.a200, tt.bump.s+0.w100.a25, tt.bump.s+0.w100.a50, tt.bump.s+0.w100.a75, tt.bump.s+0.w100.a100, tt.bump.s+0.w100.a150, tt.bump.s+0.w100.a200

Missed at ff: ff.both.s-50.w25.a200, ff.both.s+0.w25.a25, ff.both.s+0.w25.a50, ff.both.s+0.w25.a75, ff.both.s+0.w25.a100, ff.both.s+0.w25.a150, ff.both.s+0.w25.a200, ff.bump.s+0.w100.a25, ff.bump.s+0.w100.a50, ff.bump.s+0.w100.a75, ff.bump.s+0.w100.a100, ff.bump.s+0.w100.a150, ff.bump.s+0.w100.a200

Missed at ss: ss.both.s-50.w25.a150, ss.both.s-50.w25.a200, ss.both.s-50.w100.a75, ss.both.s-50.w100.a100, ss.both.s+0.w50.a50, ss.both.s+0.w50.a75, ss.both.s+0.w50.a100, ss.both.s+0.w50.a150, ss.both.s+50.w25.a200, ss.bump.s+0.w100.a25, ss.bump.s+0.w100.a50, ss.bump.s+0.w100.a75, ss.bump.s+0.w100.a100, ss.bump.s+0.w100.a150, ss.bump.s+0.w100.a200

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

- **tt**, Vnoise 100 mV (dip + equal bump), 100 ps flat top, 1 GHz clock, noise in every other cycle: resolved; sampling windows 117 to 128 ps against a half period of 500 ps; CX holds at most 0.03 mV and the line's output 0.000 V at a rising edge; noisy cycles' dVX 36.6, 36.7, 36.7 mV against 37.14 mV for a single edge
  - 50 ps flat top at 1 ns: resolved (dVX 15.9, 16.1, 16.2 mV)
  - 25 ps flat top at 1 ns: not resolved: a noisy cycle's dVX is 4.1 mV (at least 5 mV) (dVX 4.1, 4.4, 4.5 mV)
- **tt**, Vnoise 200 mV (dip + equal bump), 100 ps flat top, 1 GHz clock, noise in every other cycle: resolved; sampling windows 117 to 140 ps against a half period of 500 ps; CX holds at most 0.03 mV and the line's output 0.000 V at a rising edge; noisy cycles' dVX 77.9, 77.8, 77.7 mV against 78.60 mV for a single edge
  - 50 ps flat top at 1 ns: resolved (dVX 30.0, 30.2, 30.2 mV)
  - 25 ps flat top at 1 ns: resolved (dVX 6.7, 6.9, 7.0 mV)
- **ff**, Vnoise 100 mV (dip + equal bump), 100 ps flat top, 1 GHz clock, noise in every other cycle: resolved; sampling windows 87 to 92 ps against a half period of 500 ps; CX holds at most 0.00 mV and the line's output 0.000 V at a rising edge; noisy cycles' dVX 25.2, 25.3, 25.4 mV against 25.54 mV for a single edge
  - 50 ps flat top at 1 ns: resolved (dVX 21.5, 21.7, 21.7 mV)
  - 25 ps flat top at 1 ns: resolved (dVX 9.7, 9.9, 9.9 mV)
- **ff**, Vnoise 200 mV (dip + equal bump), 100 ps flat top, 1 GHz clock, noise in every other cycle: resolved; sampling windows 87 to 99 ps against a half period of 500 ps; CX holds at most 0.00 mV and the line's output 0.000 V at a rising edge; noisy cycles' dVX 56.8, 56.9, 56.9 mV against 57.26 mV for a single edge
  - 50 ps flat top at 1 ns: resolved (dVX 42.4, 42.5, 42.6 mV)
  - 25 ps flat top at 1 ns: resolved (dVX 18.8, 19.0, 19.0 mV)
- **ss**, Vnoise 100 mV (dip + equal bump), 100 ps flat top, 1 GHz clock, noise in every other cycle: resolved; sampling windows 179 to 192 ps against a half period of 500 ps; CX holds at most 0.50 mV and the line's output 0.000 V at a rising edge; noisy cycles' dVX 25.6, 25.5, 25.6 mV against 25.95 mV for a single edge
  - 50 ps flat top at 1 ns: resolved (dVX 5.6, 5.7, 5.8 mV)
  - 25 ps flat top at 1 ns: not resolved: a noisy cycle's dVX is -2.23 mV (at least 5 mV) (dVX -2.2, -2.0, -1.9 mV)
- **ss**, Vnoise 200 mV (dip + equal bump), 100 ps flat top, 1 GHz clock, noise in every other cycle: resolved; sampling windows 179 to 203 ps against a half period of 500 ps; CX holds at most 0.51 mV and the line's output 0.000 V at a rising edge; noisy cycles' dVX 47.2, 46.9, 46.8 mV against 47.41 mV for a single edge
  - 50 ps flat top at 1 ns: resolved (dVX 8.2, 8.3, 8.3 mV)
  - 25 ps flat top at 1 ns: not resolved: a noisy cycle's dVX is -5.23 mV (at least 5 mV) (dVX -5.2, -5.0, -4.9 mV)

Criteria (the project's own, [study.paper]): CX at most 5 mV and the line's output below 0.1 of the rail at every rising edge; each noisy cycle's dVX (against the mean of its quiet neighbours) at least 5 mV and within 10% of the single-edge dVX. The first of the 7 cycles carries no noise: it starts from the DC operating point.

## Time per method-(c) prediction

405 runs: median 0.86 CPU s and 0.88 s wall per prediction (one ngspice process each, model section included).

## Not built or not run

- The comparator of section 2's last paragraph (optional in the issue) is not built: there is no VOUT.
- The monitor's cells use the netlists listed under 'The monitor' (choice: plain); the pfet_01v8 and nfet_01v8 devices carry no AD/AS/PD/PS or SA/SB, and CY and CX are ideal capacitors.

Figures: dvx_tt.png, dvx_ff.png, dvx_ss.png, dvx_corners.png, paper_tt_100mV.png, paper_tt_200mV.png, paper_ff_100mV.png, paper_ff_200mV.png, paper_ss_100mV.png, paper_ss_200mV.png; tables: dvx.csv, dvx_check.csv.
