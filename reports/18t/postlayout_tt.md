# Post-layout characterization of sky130_belt_sc_18t, corner tt (1.80 V, 25 C)

Command: `belt postlayout` (belt/postlayout.py). Corner tt: `sky130.lib.spice` section `tt`, VDD 1.80 V, 25 C. **Extraction**: Magic (`sky130A.magicrc`), `extract all` then `ext2spice format ngspice; cthresh 0; rthresh 0; subcircuit top on; extresist off` -> every substrate and coupling capacitance, **no resistance** (the sky130 models carry the S/D series resistance). Our cells come from the GDS built from `cells/belt_18t.prs`; the kit's cells of the same name and drive from `sky130_fd_sc_hd.gds`, same recipe. The **RC** column (largest drives: inv_16, buf_16, clkinv_8, clkbuf_16) adds `extresist all` (default tolerance; Magic's contact resistance comes on top of the models' own, so RC is an upper bound). **Bench** FO4 (belt.characterize.FO4): the cell drives 4 copies of itself, its input comes from a copy of itself (also loaded by 3 more) fed by a third copy from an ideal 100 ps ramp; every copy is the extracted netlist. Delays at 50 % of VDD, FO4 = (tpLH + tpHL) / 2, rise/fall 20-80 %, E = energy per output transition from the cell's own supply (mean of both edges, load charging included), Cin = input charge per swing / VDD. Area = prBoundary (ours, 6.12 um rows) and LEF SIZE (kit, 2.72 um rows). Pre-layout = the committed CDL `lib/sky130_belt_sc_18t.cdl` on the same bench. **hs** = the kit's high-speed cells `sky130_fd_sc_hs__<cell>` (GDS `$FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds`, area from its merged LEF, 3.33 um rows), same extraction recipe and bench; `-` where hs has no cell of that name. **0.5 pF bench** (drive-16 cells, belt.postlayout.BigLoad): the cell drives a 0.5 pF capacitor, its input comes from a copy of itself (fed by a third copy from an ideal 100 ps ramp); delay = (tpLH + tpHL) / 2 at 50 %. **Leakage**: each cell alone on its own supply, input held at 0 (A0) or VDD (A1), output open; VPWR power at the DC point (`op`). Max time step 5 ps.

## Our cells (C-extracted)

Kit columns: the hd / hs cell of the same name where the kit has one, else `-`. Area per drive: area / drive, beside the 16-track library's drive-16 cell of the same family (clkinv: its largest, clkinv_8; area from the committed 16-track LEF).

| cell | area um2 | area / drive | 16t ref / drive | FO4 ps | tpLH / tpHL ps | rise / fall ps | E fJ | Cin fF | hd FO4 ps | hs FO4 ps |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | 8.45 | 8.446 | 2.033 (inv_16) | 83.8 | 85.4 / 82.1 | 95.8 / 69.9 | 22.9 | 2.96 | 100.6 | 78.8 |
| inv_4 | 11.26 | 2.815 | 2.033 (inv_16) | 72.9 | 75.8 / 70.0 | 83.7 / 59.9 | 82.3 | 11.0 | 97.0 | 72.1 |
| buf_2 | 14.08 | 7.038 | 2.190 (buf_16) | 95.0 | 98.1 / 91.8 | 40.2 / 29.7 | 29.9 | 2.02 | 126.0 | 88.2 |
| buf_4 | 16.89 | 4.223 | 2.190 (buf_16) | 102.5 | 79.6 / 125.4 | 30.9 / 32.2 | 43.6 | 2.62 | 124.7 | 85.6 |
| buf_8 | 25.34 | 3.167 | 2.190 (buf_16) | 87.6 | 77.0 / 98.1 | 30.1 / 28.5 | 108.2 | 7.14 | 110.3 | 82.5 |
| clkbuf_4 | 16.89 | 4.223 | 2.033 (clkbuf_16) | 102.1 | 100.1 / 104.2 | 31.9 / 31.7 | 36.7 | 2.28 | 134.2 | 103.4 |
| clkbuf_8 | 22.52 | 2.815 | 2.033 (clkbuf_16) | 104.5 | 99.0 / 110.0 | 29.9 / 30.4 | 72.9 | 4.00 | 127.7 | 100.1 |
| inv_20 | 36.60 | 1.830 | 2.033 (inv_16) | 74.0 | 75.1 / 73.0 | 78.4 / 65.4 | 466.8 | 62.4 | - | - |
| inv_24 | 53.49 | 2.229 | 2.033 (inv_16) | 77.4 | 76.9 / 78.0 | 76.8 / 73.2 | 637.4 | 85.3 | - | - |
| inv_32 | 67.56 | 2.111 | 2.033 (inv_16) | 77.4 | 76.9 / 77.9 | 76.8 / 73.2 | 849.7 | 113.8 | - | - |
| buf_20 | 42.23 | 2.111 | 2.190 (buf_16) | 86.2 | 81.8 / 90.6 | 30.0 / 26.8 | 263.1 | 16.8 | - | - |
| buf_24 | 50.67 | 2.111 | 2.190 (buf_16) | 87.6 | 89.6 / 85.5 | 30.8 / 25.8 | 310.5 | 19.7 | - | - |
| buf_32 | 61.93 | 1.935 | 2.190 (buf_16) | 85.8 | 81.6 / 90.0 | 30.1 / 26.7 | 420.5 | 26.8 | - | - |
| clkinv_20 | 45.04 | 2.252 | 5.005 (clkinv_8) | 77.6 | 77.1 / 78.2 | 77.2 / 73.4 | 532.9 | 71.2 | - | - |
| clkinv_24 | 53.49 | 2.229 | 5.005 (clkinv_8) | 77.4 | 76.9 / 78.0 | 76.8 / 73.2 | 637.4 | 85.3 | - | - |
| clkinv_32 | 67.56 | 2.111 | 5.005 (clkinv_8) | 77.4 | 76.9 / 77.9 | 76.8 / 73.2 | 849.7 | 113.8 | - | - |
| clkbuf_20 | 36.60 | 1.830 | 2.033 (clkbuf_16) | 98.1 | 98.2 / 98.1 | 29.9 / 29.0 | 165.1 | 9.66 | - | - |
| clkbuf_24 | 39.41 | 1.642 | 2.033 (clkbuf_16) | 101.3 | 103.1 / 99.6 | 31.3 / 29.3 | 199.0 | 11.5 | - | - |
| clkbuf_32 | 47.86 | 1.496 | 2.033 (clkbuf_16) | 98.5 | 98.5 / 98.5 | 29.6 / 29.0 | 262.0 | 15.1 | - | - |

## Delay into 0.5 pF (drives >= 16)

Delay = (tpLH + tpHL) / 2, input from a copy of the same cell (belt.postlayout.BigLoad); beside the kit's largest buffers (hd = sky130_fd_sc_hd, hs = sky130_fd_sc_hs) on the same bench; ratios ours / theirs.

| cell | ours ps (tpLH / tpHL) | / hd buf_16 | / hd clkbuf_16 | / hs buf_16 | / hs clkbuf_16 |
|---|---|---|---|---|---|
| (reference ps) | | 257.6 | 316.2 | 183.7 | 241.3 |
| inv_20 | 96.0 (98.5 / 93.4) | 0.37 | 0.30 | 0.52 | 0.40 |
| inv_24 | 78.6 (74.0 / 83.3) | 0.31 | 0.25 | 0.43 | 0.33 |
| inv_32 | 63.8 (59.9 / 67.7) | 0.25 | 0.20 | 0.35 | 0.26 |
| buf_20 | 163.5 (167.0 / 160.0) | 0.63 | 0.52 | 0.89 | 0.68 |
| buf_24 | 150.4 (158.8 / 142.0) | 0.58 | 0.48 | 0.82 | 0.62 |
| buf_32 | 129.9 (128.7 / 131.0) | 0.50 | 0.41 | 0.71 | 0.54 |
| clkinv_20 | 90.7 (85.4 / 96.0) | 0.35 | 0.29 | 0.49 | 0.38 |
| clkinv_24 | 78.6 (74.0 / 83.3) | 0.31 | 0.25 | 0.43 | 0.33 |
| clkinv_32 | 63.8 (59.9 / 67.7) | 0.25 | 0.20 | 0.35 | 0.26 |
| clkbuf_20 | 227.0 (219.3 / 234.7) | 0.88 | 0.72 | 1.24 | 0.94 |
| clkbuf_24 | 208.5 (204.5 / 212.6) | 0.81 | 0.66 | 1.14 | 0.86 |
| clkbuf_32 | 177.4 (172.2 / 182.5) | 0.69 | 0.56 | 0.97 | 0.73 |

## Delay into 1 pF (drives >= 16)

Delay = (tpLH + tpHL) / 2, input from a copy of the same cell (belt.postlayout.BigLoad); beside the kit's largest buffers (hd = sky130_fd_sc_hd, hs = sky130_fd_sc_hs) on the same bench; ratios ours / theirs.

| cell | ours ps (tpLH / tpHL) | / hd buf_16 | / hd clkbuf_16 | / hs buf_16 | / hs clkbuf_16 |
|---|---|---|---|---|---|
| (reference ps) | | 423.1 | 511.7 | 297.8 | 386.4 |
| inv_20 | 173.0 (179.6 / 166.5) | 0.41 | 0.34 | 0.58 | 0.45 |
| inv_24 | 137.7 (130.1 / 145.3) | 0.33 | 0.27 | 0.46 | 0.36 |
| inv_32 | 108.2 (102.0 / 114.3) | 0.26 | 0.21 | 0.36 | 0.28 |
| buf_20 | 250.4 (268.0 / 232.7) | 0.59 | 0.49 | 0.84 | 0.65 |
| buf_24 | 222.9 (243.1 / 202.8) | 0.53 | 0.44 | 0.75 | 0.58 |
| buf_32 | 184.7 (192.1 / 177.3) | 0.44 | 0.36 | 0.62 | 0.48 |
| clkinv_20 | 161.5 (152.7 / 170.3) | 0.38 | 0.32 | 0.54 | 0.42 |
| clkinv_24 | 137.7 (130.1 / 145.3) | 0.33 | 0.27 | 0.46 | 0.36 |
| clkinv_32 | 108.2 (102.0 / 114.3) | 0.26 | 0.21 | 0.36 | 0.28 |
| clkbuf_20 | 361.4 (346.8 / 375.9) | 0.85 | 0.71 | 1.21 | 0.94 |
| clkbuf_24 | 320.4 (311.1 / 329.7) | 0.76 | 0.63 | 1.08 | 0.83 |
| clkbuf_32 | 261.6 (252.1 / 271.1) | 0.62 | 0.51 | 0.88 | 0.68 |

## Leakage

VPWR power at the DC point, nW, input low / high.

| cell | A0 | A1 |
|---|---|---|
| inv_1 | 0.0002207 | 0.5583 |
| inv_4 | 0.001514 | 1.594 |
| buf_2 | 0.7261 | 0.4297 |
| buf_4 | 1.343 | 0.3689 |
| buf_8 | 3.188 | 1.166 |
| clkbuf_4 | 1.37 | 0.5249 |
| clkbuf_8 | 2.919 | 0.6725 |
| inv_20 | 0.00602 | 9.791 |
| inv_24 | 0.005973 | 14.34 |
| inv_32 | 0.007964 | 19.12 |
| buf_20 | 7.97 | 2.427 |
| buf_24 | 9.563 | 3.139 |
| buf_32 | 12.47 | 3.94 |
| clkinv_20 | 0.004979 | 11.95 |
| clkinv_24 | 0.005973 | 14.34 |
| clkinv_32 | 0.007964 | 19.12 |
| clkbuf_20 | 6.329 | 1.596 |
| clkbuf_24 | 7.413 | 2.071 |
| clkbuf_32 | 9.896 | 2.481 |
