# Clock buffers clkbuf_4 / clkbuf_8 / clkbuf_16: sizing search

> **Superseded for clkbuf_8 and clkbuf_16.** This search sized every drive for a
> drive x 10 fF load. clkbuf_8 and clkbuf_16 are now rated drives and were re-sized by `belt size`
> for their rated load (drive x 50 fF) with the score sqrt(FO4 x rated-load delay) and the
> legality condition of README *Rated loads*: winners and every candidate in
> `reports/sizing.md` (clkbuf_8 `n1<40> -> X-{4} ; ~n1<111> -> X+{4}`, clkbuf_16
> `n1<81> -> X-{8} ; ~n1<222> -> X+{8}`, both taper 4, P/N 2.5 / 2.75). The clkbuf_8/16 rows
> and tables below are the earlier search, kept as its record; clkbuf_4 still holds this winner.

Command: `.venv/bin/python -m belt.sizing 4 8 16` (belt/sizing.py). It takes about 1 min 10 s on 8 cores
and writes `build/clkbuf/search/clkbuf_<N>/` (candidates.prs, GDS, extraction, decks, results.json).

## Method
- **Candidates.** Chains of inverter stages, one `->` rule for the pull-down and one for the pull-up per
  stage, so that P/N is free. Input stage: total gate width (N + P) = the kit's clkbuf_N input stage,
  read from its CDL (1.42 / 2.84 / 5.68 um), so the input capacitance is close to the kit's
  (2.3 / 4.0 / 8.0 fF against the kit's 2.3 / 4.3 / 8.2 fF). Stage i has width W1·taper^i, split
  N : P = 1 : r (r_in for the inner stages, r_out for the last one). Grid: 2 stages with taper
  3, 3.5, 4, 4.5, 5, 6, 8; 4 stages with taper 1.5, 2, 2.5, 3; r_in in {1.5, 2, 2.5, 3, 3.5}; r_out in
  {1.5, 2, 2.25, 2.5, 2.75, 3, 3.5}. That gives 385 candidates per drive. Widths are whole lambdas. Folds are the fewest that fit
  the template (N finger <= 1.49, P finger <= 2.27 um, same nf for N and P), and no finger lands on an
  exact half of the 5 nm grid. Some candidates become identical after rounding.
- **Flow per candidate.** All candidates go into one temporary spec, then `belt.cells.build_library`
  draws them, and `belt.extract.extract_cells(..., mode="c")` extracts them (8 Magic sessions). Each is then
  simulated with `belt.characterize.Load` (tt, `sky130.lib.spice`, 1.80 V, 25 C, cells connected
  by pin name, 8 single-threaded ngspice sessions).
- **Rated load.** A lumped **C = N x 10 fF** (40 / 80 / 160 fF) on X. The input is a linear ramp with
  a **100 ps 20-80 % slew**. Delays are measured from 50 % to 50 %; rise and fall times from 20 % to 80 %.
  tp = (tpLH + tpHL) / 2.
- **Balance target.** |tpLH - tpHL| / tp <= 10 % and |rise - fall| / mean <= 10 %.
- **Winner.** The fastest balanced candidate. If several balanced candidates are within 1 % of it,
  the narrowest cell (fewest sites) among them wins.
- **Reference.** The kit's own clkbuf_N layout, C-extracted the same way, on the same bench.

## Result

| cell | spec (cells/belt.prs) | stages / taper / r_in / r_out | width | tp ps | tpLH / tpHL | skew | rise / fall ps | r/f diff | kit tp ps | kit r/f diff |
|---|---|---|---|---|---|---|---|---|---|---|
| clkbuf_4 | `A<5> -> n1- ; ~A<15> -> n1+ ; n1<20> -> X-{2} ; ~n1<56> -> X+{2}` | 2 / 4 / 3.5 / 2.75 | 6 sites | 174.2 | 166.4 / 182.0 | 8.9 % | 86.4 / 83.8 | 3.0 % | 214.7 | 31.7 % |
| clkbuf_8 | `A<11> -> n1- ; ~A<27> -> n1+ ; n1<54> -> X-{5} ; ~n1<135> -> X+{5}` | 2 / 5 / 2.5 / 2.5 | 9 sites | 179.1 | 171.3 / 186.9 | 8.7 % | 77.4 / 70.2 | 9.7 % | 209.5 | 32.5 % |
| clkbuf_16 | `A<22> -> n1-{2} ; ~A<54> -> n1+{2} ; n1<62> -> X-{6} ; ~n1<168> -> X+{6}` | 2 / 3 / 2.5 / 2.75 | 11 sites | 175.5 | 167.2 / 183.8 | 9.4 % | 109.8 / 101.0 | 8.4 % | 209.3 | 32.4 % |

- **2 stages win at every drive.** 4 stages are 15-30 % slower at these loads. The total effort is only
  C_L / C_in ≈ 18-20, so one extra pair of stages costs more than it gains. The 4-stage versions are also
  2-7x larger. Their only advantage is a much sharper output edge (about 45 ps instead of about 85-110 ps).
- **P/N.** Outputs that rise and fall equally fast need r_out ≈ 2.5-2.75 with svt pfets. The config's
  p_n_ratio of 1.512 gives about 50 % rise/fall mismatch. The fastest candidates overall have r = 1.5 (about
  5 % faster than the winners), but they are unbalanced.
- **Optimum is flat.** Tapers 3-5 are all within about 3 % of each other. The 1 % tie rule picked
  taper 3 for clkbuf_16, at 11 sites instead of 13 and 0.7 % slower than taper 4.
- **Edges of the grid.** For clkbuf_4, r_in = 3.5 is the largest r_in tried, and the first-stage nfet is
  0.375 um (5 lambda). That is close to the 0.36 um minimum, so it is a `special_nfet_01v8`. The balance
  margins of the winners are thin: skew 8.9 / 8.7 / 9.4 % and rise/fall 3.0 / 9.7 / 8.4 %.
- **Against the kit.** On the same bench and load, the winners are about 16-19 % faster than the kit's
  clkbuf_N from its extracted layout (174 / 179 / 176 ps against 215 / 210 / 209 ps). The kit's rise and fall differ by about 32 %.
  Energy per transition is about the same (88 / 185 / 328 fJ against 90 / 178 / 357 fJ).

## Candidates

These tables come from `build/clkbuf/search/*/results.json`. Columns: Wn / Wp is the total width in the cell; sites
is the prBoundary width / 0.46; E is the energy per output transition from the cell's supply, load
included.

### clkbuf_4 (load 40 fF, 385 candidates, 56 balanced)

Winner **cb4_s2_t40_a350_b275**: `A<5> -> n1- ; ~A<15> -> n1+ ; n1<20> -> X-{2} ; ~n1<56> -> X+{2}`

Fastest balanced candidate for each stage count and taper:

| candidate | stages | taper | P/N in | P/N out | Wn / Wp um | sites | tp ps | tpLH | tpHL | skew % | rise | fall | rise/fall diff % | Cin fF | E fJ | balanced |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cb4_s2_t30_a350_b250 | 2 | 3 | 3.5 | 2.5 | 1.57 / 4.28 | 6 | 178.9 | 172.3 | 185.6 | 7.5 | 110.4 | 103.0 | 7.0 | 2.28 | 83.6 | yes |
| cb4_s2_t35_a350_b275 | 2 | 3.5 | 3.5 | 2.75 | 1.73 / 4.88 | 6 | 175.5 | 167.4 | 183.5 | 9.2 | 94.7 | 91.9 | 3.0 | 2.28 | 85.9 | yes |
| cb4_s2_t40_a350_b275 | 2 | 4 | 3.5 | 2.75 | 1.88 / 5.33 | 6 | 174.2 | 166.4 | 182.0 | 8.9 | 86.4 | 83.8 | 3.0 | 2.28 | 87.8 | yes |
| cb4_s2_t45_a350_b250 | 2 | 4.5 | 3.5 | 2.5 | 2.17 / 5.70 | 7 | 177.5 | 171.4 | 183.5 | 6.8 | 83.1 | 77.9 | 6.5 | 2.28 | 91.6 | yes |
| cb4_s2_t50_a350_b250 | 2 | 5 | 3.5 | 2.5 | 2.40 / 6.22 | 7 | 178.1 | 172.9 | 183.3 | 5.9 | 77.3 | 71.5 | 7.9 | 2.28 | 94.1 | yes |
| cb4_s2_t60_a350_b250 | 2 | 6 | 3.5 | 2.5 | 2.78 / 7.20 | 7 | 182.0 | 176.9 | 187.0 | 5.5 | 70.2 | 65.0 | 7.7 | 2.28 | 98.3 | yes |
| cb4_s2_t80_a350_b250 | 2 | 8 | 3.5 | 2.5 | 3.60 / 9.22 | 8 | 195.8 | 190.4 | 201.1 | 5.4 | 63.7 | 59.8 | 6.4 | 2.28 | 106.4 | yes |
| cb4_s4_t15_a200_b275 | 4 | 1.5 | 2 | 2.75 | 3.52 / 8.10 | 11 | 226.5 | 216.7 | 236.3 | 8.6 | 96.1 | 88.4 | 8.4 | 2.22 | 107.4 | yes |
| cb4_s4_t20_a250_b275 | 4 | 2 | 2.5 | 2.75 | 5.85 / 15.45 | 14 | 207.8 | 200.9 | 214.7 | 6.7 | 46.9 | 45.2 | 3.9 | 2.19 | 138.9 | yes |
| cb4_s4_t25_a200_b250 | 4 | 2.5 | 2 | 2.5 | 10.95 / 25.12 | 18 | 216.9 | 209.3 | 224.5 | 7.0 | 30.9 | 29.4 | 5.0 | 2.22 | 189.9 | yes |
| cb4_s4_t30_a200_b225 | 4 | 3 | 2 | 2.25 | 17.99 / 39.09 | 24 | 227.6 | 222.9 | 232.3 | 4.1 | 24.7 | 23.2 | 6.4 | 2.22 | 256.4 | yes |

Fastest candidates overall (all unbalanced):

| candidate | stages | taper | P/N in | P/N out | Wn / Wp um | sites | tp ps | tpLH | tpHL | skew % | rise | fall | rise/fall diff % | Cin fF | E fJ | balanced |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cb4_s2_t40_a350_b150 | 2 | 4 | 3.5 | 1.5 | 2.62 / 4.58 | 6 | 170.2 | 182.4 | 158.0 | 14.3 | 104.2 | 60.0 | 53.9 | 2.28 | 88.5 | no |
| cb4_s2_t40_a350_b200 | 2 | 4 | 3.5 | 2 | 2.33 / 4.88 | 6 | 170.5 | 175.3 | 165.6 | 5.7 | 96.2 | 66.8 | 36.1 | 2.28 | 88.2 | no |
| cb4_s2_t45_a350_b150 | 2 | 4.5 | 3.5 | 1.5 | 2.92 / 5.03 | 6 | 170.9 | 182.1 | 159.6 | 13.2 | 94.6 | 56.3 | 50.8 | 2.28 | 91.0 | no |

Kit `sky130_fd_sc_hd__clkbuf_4` (its layout, C-extracted, same bench): tp 214.7 ps (tpLH 205.4, tpHL 224.1, skew 8.7 %), rise/fall 119.8/87.0 ps (31.7 %), Cin 2.31 fF, E 89.7 fJ.

### clkbuf_8 (load 80 fF, 385 candidates, 53 balanced)

Winner **cb8_s2_t50_a250_b250**: `A<11> -> n1- ; ~A<27> -> n1+ ; n1<54> -> X-{5} ; ~n1<135> -> X+{5}`

Fastest balanced candidate for each stage count and taper:

| candidate | stages | taper | P/N in | P/N out | Wn / Wp um | sites | tp ps | tpLH | tpHL | skew % | rise | fall | rise/fall diff % | Cin fF | E fJ | balanced |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cb8_s2_t30_a300_b275 | 2 | 3 | 3 | 2.75 | 2.92 / 8.33 | 7 | 186.1 | 184.8 | 187.4 | 1.4 | 113.2 | 105.2 | 7.3 | 3.86 | 165.9 | yes |
| cb8_s2_t35_a300_b275 | 2 | 3.5 | 3 | 2.75 | 3.29 / 9.38 | 8 | 184.5 | 182.9 | 186.2 | 1.8 | 99.3 | 94.6 | 4.8 | 3.86 | 169.9 | yes |
| cb8_s2_t40_a300_b275 | 2 | 4 | 3 | 2.75 | 3.67 / 10.42 | 8 | 183.4 | 183.0 | 183.8 | 0.4 | 90.0 | 83.9 | 6.9 | 3.86 | 174.3 | yes |
| cb8_s2_t45_a300_b275 | 2 | 4.5 | 3 | 2.75 | 4.05 / 11.47 | 9 | 186.6 | 186.1 | 187.1 | 0.6 | 84.2 | 79.7 | 5.4 | 3.86 | 180.5 | yes |
| cb8_s2_t50_a250_b250 | 2 | 5 | 2.5 | 2.5 | 4.88 / 12.15 | 9 | 179.1 | 171.3 | 186.9 | 8.7 | 77.4 | 70.2 | 9.7 | 4.01 | 185.4 | yes |
| cb8_s2_t60_a250_b250 | 2 | 6 | 2.5 | 2.5 | 5.77 / 14.17 | 10 | 184.8 | 176.5 | 193.1 | 9.0 | 69.9 | 64.4 | 8.3 | 4.01 | 193.8 | yes |
| cb8_s2_t80_a300_b300 | 2 | 8 | 3 | 3 | 6.43 / 19.14 | 12 | 213.0 | 213.0 | 213.1 | 0.0 | 68.9 | 64.9 | 6.1 | 3.86 | 211.6 | yes |
| cb8_s4_t15_a250_b275 | 4 | 1.5 | 2.5 | 2.75 | 6.45 / 16.87 | 15 | 223.0 | 215.1 | 230.8 | 7.1 | 97.3 | 90.9 | 6.8 | 4.00 | 210.0 | yes |
| cb8_s4_t20_a250_b275 | 4 | 2 | 2.5 | 2.75 | 11.78 / 30.81 | 20 | 203.9 | 197.9 | 209.8 | 5.8 | 47.0 | 44.6 | 5.4 | 4.01 | 274.3 | yes |
| cb8_s4_t25_a250_b275 | 4 | 2.5 | 2.5 | 2.75 | 19.80 / 52.42 | 29 | 214.5 | 207.1 | 221.8 | 6.9 | 31.1 | 30.0 | 3.6 | 4.00 | 373.9 | yes |
| cb8_s4_t30_a200_b225 | 4 | 3 | 2 | 2.25 | 36.02 / 77.77 | 40 | 221.3 | 210.5 | 232.0 | 9.7 | 25.0 | 23.2 | 7.4 | 4.06 | 511.1 | yes |

Fastest candidates overall (all unbalanced):

| candidate | stages | taper | P/N in | P/N out | Wn / Wp um | sites | tp ps | tpLH | tpHL | skew % | rise | fall | rise/fall diff % | Cin fF | E fJ | balanced |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cb8_s2_t40_a150_b150 | 2 | 4 | 1.5 | 1.5 | 5.71 / 8.54 | 8 | 169.3 | 162.9 | 175.7 | 7.6 | 103.9 | 63.0 | 49.0 | 4.12 | 176.4 | no |
| cb8_s2_t35_a150_b150 | 2 | 3.5 | 1.5 | 1.5 | 5.10 / 7.72 | 7 | 169.5 | 166.9 | 172.2 | 3.1 | 117.1 | 67.1 | 54.3 | 4.12 | 172.6 | no |
| cb8_s2_t45_a150_b150 | 2 | 4.5 | 1.5 | 1.5 | 6.22 / 9.45 | 8 | 169.6 | 160.1 | 179.0 | 11.2 | 93.3 | 60.5 | 42.6 | 4.12 | 181.0 | no |

Kit `sky130_fd_sc_hd__clkbuf_8` (its layout, C-extracted, same bench): tp 209.5 ps (tpLH 200.8, tpHL 218.1, skew 8.3 %), rise/fall 119.8/86.4 ps (32.5 %), Cin 4.25 fF, E 178.1 fJ.

### clkbuf_16 (load 160 fF, 385 candidates, 52 balanced)

Winner **cb16_s2_t30_a250_b275**: `A<22> -> n1-{2} ; ~A<54> -> n1+{2} ; n1<62> -> X-{6} ; ~n1<168> -> X+{6}`

Fastest balanced candidate for each stage count and taper:

| candidate | stages | taper | P/N in | P/N out | Wn / Wp um | sites | tp ps | tpLH | tpHL | skew % | rise | fall | rise/fall diff % | Cin fF | E fJ | balanced |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cb16_s2_t30_a250_b275 | 2 | 3 | 2.5 | 2.75 | 6.30 / 16.65 | 11 | 175.5 | 167.2 | 183.8 | 9.4 | 109.8 | 101.0 | 8.4 | 7.89 | 328.3 | yes |
| cb16_s2_t35_a300_b275 | 2 | 3.5 | 3 | 2.75 | 6.82 / 18.91 | 12 | 174.9 | 171.3 | 178.4 | 4.1 | 98.1 | 90.8 | 7.7 | 8.01 | 338.6 | yes |
| cb16_s2_t40_a300_b275 | 2 | 4 | 3 | 2.75 | 7.58 / 20.99 | 13 | 174.3 | 170.9 | 177.8 | 4.0 | 88.1 | 82.1 | 7.1 | 8.01 | 346.9 | yes |
| cb16_s2_t45_a300_b275 | 2 | 4.5 | 3 | 2.75 | 8.34 / 23.12 | 14 | 175.9 | 172.5 | 179.4 | 3.9 | 81.4 | 76.3 | 6.4 | 8.01 | 357.7 | yes |
| cb16_s2_t50_a300_b275 | 2 | 5 | 3 | 2.75 | 9.15 / 25.20 | 15 | 177.9 | 174.8 | 181.0 | 3.5 | 76.2 | 71.2 | 6.7 | 8.01 | 366.1 | yes |
| cb16_s2_t60_a250_b250 | 2 | 6 | 2.5 | 2.5 | 11.38 / 28.41 | 16 | 181.4 | 172.8 | 190.0 | 9.5 | 69.2 | 63.9 | 7.9 | 7.89 | 385.1 | yes |
| cb16_s2_t80_a300_b275 | 2 | 8 | 3 | 2.75 | 13.65 / 37.65 | 19 | 199.8 | 196.9 | 202.8 | 3.0 | 65.3 | 60.9 | 6.9 | 8.01 | 421.5 | yes |
| cb16_s4_t15_a250_b275 | 4 | 1.5 | 2.5 | 2.75 | 12.84 / 33.31 | 22 | 216.0 | 208.9 | 223.1 | 6.6 | 98.6 | 91.4 | 7.6 | 7.89 | 414.7 | yes |
| cb16_s4_t20_a250_b275 | 4 | 2 | 2.5 | 2.75 | 23.54 / 61.65 | 33 | 199.9 | 193.3 | 206.5 | 6.6 | 47.0 | 44.3 | 5.9 | 7.89 | 545.7 | yes |
| cb16_s4_t25_a250_b275 | 4 | 2.5 | 2.5 | 2.75 | 39.48 / 104.72 | 51 | 208.7 | 202.5 | 215.0 | 6.0 | 31.0 | 29.9 | 3.8 | 7.89 | 740.1 | yes |
| cb16_s4_t30_a200_b225 | 4 | 3 | 2 | 2.25 | 71.92 / 155.45 | 72 | 216.8 | 206.5 | 227.1 | 9.5 | 25.0 | 23.2 | 7.3 | 8.01 | 1016.4 | yes |

Fastest candidates overall (all unbalanced):

| candidate | stages | taper | P/N in | P/N out | Wn / Wp um | sites | tp ps | tpLH | tpHL | skew % | rise | fall | rise/fall diff % | Cin fF | E fJ | balanced |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cb16_s2_t35_a150_b150 | 2 | 3.5 | 1.5 | 1.5 | 10.20 / 15.45 | 11 | 165.7 | 163.7 | 167.8 | 2.5 | 115.9 | 65.8 | 55.2 | 8.13 | 339.9 | no |
| cb16_s2_t40_a150_b150 | 2 | 4 | 1.5 | 1.5 | 11.31 / 17.10 | 12 | 165.9 | 160.4 | 171.4 | 6.6 | 104.0 | 62.4 | 50.0 | 8.13 | 351.1 | no |
| cb16_s2_t45_a150_b150 | 2 | 4.5 | 1.5 | 1.5 | 12.44 / 18.75 | 12 | 166.2 | 158.2 | 174.2 | 9.6 | 94.1 | 59.5 | 45.2 | 8.13 | 359.9 | no |

Kit `sky130_fd_sc_hd__clkbuf_16` (its layout, C-extracted, same bench): tp 209.3 ps (tpLH 200.7, tpHL 218.0, skew 8.3 %), rise/fall 119.9/86.5 ps (32.4 %), Cin 8.17 fF, E 356.5 fJ.

## Sign-off of the chosen cells

This was run on a fresh build: `belt layout -o build/clkbuf/gds`.
- `belt lvs --gds build/clkbuf/gds/sky130_belt_sc_16t.gds --work build/clkbuf/lvs`: 24/24 pass, including
  clkbuf_4/8/16 ("match uniquely").
- DRC: `verify.check_library` on the whole library, which is what `belt drc` does, written to the build folder.
  Every tapped cell and all 13 abutment arrays give Magic 0 and KLayout 0. No cell equals a kit cell. Widths:
  clkbuf_4 2.76 um, clkbuf_8 4.14 um, clkbuf_16 5.06 um.
- `make netlist verilog check-netlist`: 16 cells, check-netlist PASS.
- `tests/test_clkbuf.py` (11 tests, about 5 s) checks the following:
  - the spec lines equal `sizing.chosen(N).spec_rules()`;
  - the CDL devices have the winner's W and nf, with 2 stages;
  - check-netlist passes;
  - LVS and DRC pass, both in and next to taps;
  - the extracted cells buffer within the balance target.
