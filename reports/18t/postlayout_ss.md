# Post-layout characterization of sky130_belt_sc_18t, corner ss (1.60 V, 100 C)

Command: `belt postlayout` (belt/postlayout.py). Corner ss: `sky130.lib.spice` section `ss`, VDD 1.60 V, 100 C. **Extraction**: Magic (`sky130A.magicrc`), `extract all` then `ext2spice format ngspice; cthresh 0; rthresh 0; subcircuit top on; extresist off` -> every substrate and coupling capacitance, **no resistance** (the sky130 models carry the S/D series resistance). Our cells come from the GDS built from `cells/belt_18t.prs`; the kit's cells of the same name and drive from `sky130_fd_sc_hd.gds`, same recipe. The **RC** column (largest drives: inv_16, buf_16, clkinv_8, clkbuf_16) adds `extresist all` (default tolerance; Magic's contact resistance comes on top of the models' own, so RC is an upper bound). **Bench** FO4 (belt.characterize.FO4): the cell drives 4 copies of itself, its input comes from a copy of itself (also loaded by 3 more) fed by a third copy from an ideal 100 ps ramp; every copy is the extracted netlist. Delays at 50 % of VDD, FO4 = (tpLH + tpHL) / 2, rise/fall 20-80 %, E = energy per output transition from the cell's own supply (mean of both edges, load charging included), Cin = input charge per swing / VDD. Area = prBoundary (ours, 6.12 um rows) and LEF SIZE (kit, 2.72 um rows). Pre-layout = the committed CDL `lib/sky130_belt_sc_18t.cdl` on the same bench. **hs** = the kit's high-speed cells `sky130_fd_sc_hs__<cell>` (GDS `$FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds`, area from its merged LEF, 3.33 um rows), same extraction recipe and bench; `-` where hs has no cell of that name. **0.5 pF bench** (drive-16 cells, belt.postlayout.BigLoad): the cell drives a 0.5 pF capacitor, its input comes from a copy of itself (fed by a third copy from an ideal 100 ps ramp); delay = (tpLH + tpHL) / 2 at 50 %. **Leakage**: each cell alone on its own supply, input held at 0 (A0) or VDD (A1), output open; VPWR power at the DC point (`op`). Max time step 5 ps.

## Our cells (C-extracted)

Kit columns: the hd / hs cell of the same name where the kit has one, else `-`. Area per drive: area / drive, beside the 16-track library's drive-16 cell of the same family (clkinv: its largest, clkinv_8; area from the committed 16-track LEF).

| cell | area um2 | area / drive | 16t ref / drive | FO4 ps | tpLH / tpHL ps | rise / fall ps | E fJ | Cin fF | hd FO4 ps | hs FO4 ps |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | 8.45 | 8.446 | 2.033 (inv_16) | 120.8 | 118.2 / 123.3 | 126.9 / 102.7 | 18.1 | 2.92 | 150.4 | 112.9 |
| inv_4 | 11.26 | 2.815 | 2.033 (inv_16) | 102.7 | 102.6 / 102.9 | 109.6 / 85.4 | 64.6 | 10.9 | 144.2 | 102.7 |
| buf_2 | 14.08 | 7.038 | 2.190 (buf_16) | 150.5 | 170.0 / 131.0 | 57.3 / 41.5 | 23.7 | 1.96 | 197.7 | 128.1 |
| buf_4 | 16.89 | 4.223 | 2.190 (buf_16) | 147.6 | 116.6 / 178.6 | 41.5 / 44.0 | 34.5 | 2.56 | 188.1 | 124.6 |
| buf_8 | 25.34 | 3.167 | 2.190 (buf_16) | 124.8 | 112.1 / 137.5 | 40.4 / 39.1 | 85.5 | 7.02 | 166.2 | 119.0 |
| clkbuf_4 | 16.89 | 4.223 | 2.033 (clkbuf_16) | 163.4 | 178.7 / 148.1 | 49.9 / 44.6 | 29.0 | 2.22 | 213.2 | 156.3 |
| clkbuf_8 | 22.52 | 2.815 | 2.033 (clkbuf_16) | 151.0 | 146.6 / 155.5 | 41.9 / 42.2 | 57.8 | 3.94 | 202.2 | 150.9 |
| inv_20 | 36.60 | 1.830 | 2.033 (inv_16) | 105.5 | 103.5 / 107.6 | 104.2 / 95.6 | 366.5 | 61.6 | - | - |
| inv_24 | 53.49 | 2.229 | 2.033 (inv_16) | 111.3 | 107.7 / 114.9 | 102.6 / 108.6 | 501.0 | 84.3 | - | - |
| inv_32 | 67.56 | 2.111 | 2.033 (inv_16) | 111.3 | 107.7 / 114.9 | 102.6 / 108.6 | 667.9 | 112.4 | - | - |
| buf_20 | 42.23 | 2.111 | 2.190 (buf_16) | 122.6 | 117.9 / 127.3 | 40.3 / 36.7 | 208.4 | 16.5 | - | - |
| buf_24 | 50.67 | 2.111 | 2.190 (buf_16) | 125.6 | 131.1 / 120.1 | 42.3 / 35.4 | 245.7 | 19.4 | - | - |
| buf_32 | 61.93 | 1.935 | 2.190 (buf_16) | 122.0 | 117.8 / 126.2 | 40.4 / 36.5 | 333.0 | 26.4 | - | - |
| clkinv_20 | 45.04 | 2.252 | 5.005 (clkinv_8) | 111.7 | 108.0 / 115.3 | 103.0 / 109.0 | 418.9 | 70.3 | - | - |
| clkinv_24 | 53.49 | 2.229 | 5.005 (clkinv_8) | 111.3 | 107.7 / 114.9 | 102.6 / 108.6 | 501.0 | 84.3 | - | - |
| clkinv_32 | 67.56 | 2.111 | 5.005 (clkinv_8) | 111.3 | 107.7 / 114.9 | 102.6 / 108.6 | 667.9 | 112.4 | - | - |
| clkbuf_20 | 36.60 | 1.830 | 2.033 (clkbuf_16) | 141.9 | 144.8 / 138.9 | 41.7 / 40.8 | 130.7 | 9.53 | - | - |
| clkbuf_24 | 39.41 | 1.642 | 2.033 (clkbuf_16) | 147.1 | 153.1 / 141.1 | 43.9 / 41.3 | 157.9 | 11.3 | - | - |
| clkbuf_32 | 47.86 | 1.496 | 2.033 (clkbuf_16) | 142.4 | 145.3 / 139.6 | 41.5 / 40.7 | 207.7 | 14.9 | - | - |

## Delay into 0.5 pF (drives >= 16)

Delay = (tpLH + tpHL) / 2, input from a copy of the same cell (belt.postlayout.BigLoad); beside the kit's largest buffers (hd = sky130_fd_sc_hd, hs = sky130_fd_sc_hs) on the same bench; ratios ours / theirs.

| cell | ours ps (tpLH / tpHL) | / hd buf_16 | / hd clkbuf_16 | / hs buf_16 | / hs clkbuf_16 |
|---|---|---|---|---|---|
| (reference ps) | | 374.2 | 483.5 | 253.9 | 354.2 |
| inv_20 | 134.7 (129.5 / 139.9) | 0.36 | 0.28 | 0.53 | 0.38 |
| inv_24 | 112.4 (98.7 / 126.1) | 0.30 | 0.23 | 0.44 | 0.32 |
| inv_32 | 91.7 (80.7 / 102.7) | 0.24 | 0.19 | 0.36 | 0.26 |
| buf_20 | 227.4 (227.9 / 227.0) | 0.61 | 0.47 | 0.90 | 0.64 |
| buf_24 | 211.2 (221.2 / 201.1) | 0.56 | 0.44 | 0.83 | 0.60 |
| buf_32 | 181.7 (179.0 / 184.4) | 0.49 | 0.38 | 0.72 | 0.51 |
| clkinv_20 | 129.3 (113.4 / 145.2) | 0.35 | 0.27 | 0.51 | 0.37 |
| clkinv_24 | 112.4 (98.7 / 126.1) | 0.30 | 0.23 | 0.44 | 0.32 |
| clkinv_32 | 91.7 (80.7 / 102.7) | 0.24 | 0.19 | 0.36 | 0.26 |
| clkbuf_20 | 323.0 (303.9 / 342.1) | 0.86 | 0.67 | 1.27 | 0.91 |
| clkbuf_24 | 298.0 (287.6 / 308.3) | 0.80 | 0.62 | 1.17 | 0.84 |
| clkbuf_32 | 253.4 (243.5 / 263.3) | 0.68 | 0.52 | 1.00 | 0.72 |

## Delay into 1 pF (drives >= 16)

Delay = (tpLH + tpHL) / 2, input from a copy of the same cell (belt.postlayout.BigLoad); beside the kit's largest buffers (hd = sky130_fd_sc_hd, hs = sky130_fd_sc_hs) on the same bench; ratios ours / theirs.

| cell | ours ps (tpLH / tpHL) | / hd buf_16 | / hd clkbuf_16 | / hs buf_16 | / hs clkbuf_16 |
|---|---|---|---|---|---|
| (reference ps) | | 609.6 | 775.5 | 407.6 | 562.6 |
| inv_20 | 241.1 (233.3 / 248.9) | 0.40 | 0.31 | 0.59 | 0.43 |
| inv_24 | 195.0 (170.5 / 219.4) | 0.32 | 0.25 | 0.48 | 0.35 |
| inv_32 | 153.7 (134.6 / 172.8) | 0.25 | 0.20 | 0.38 | 0.27 |
| buf_20 | 345.5 (357.3 / 333.8) | 0.57 | 0.45 | 0.85 | 0.61 |
| buf_24 | 309.8 (329.2 / 290.4) | 0.51 | 0.40 | 0.76 | 0.55 |
| buf_32 | 256.0 (260.2 / 251.7) | 0.42 | 0.33 | 0.63 | 0.45 |
| clkinv_20 | 228.3 (199.5 / 257.1) | 0.37 | 0.29 | 0.56 | 0.41 |
| clkinv_24 | 195.0 (170.5 / 219.4) | 0.32 | 0.25 | 0.48 | 0.35 |
| clkinv_32 | 153.7 (134.6 / 172.8) | 0.25 | 0.20 | 0.38 | 0.27 |
| clkbuf_20 | 511.0 (467.3 / 554.7) | 0.84 | 0.66 | 1.25 | 0.91 |
| clkbuf_24 | 454.4 (424.4 / 484.4) | 0.75 | 0.59 | 1.11 | 0.81 |
| clkbuf_32 | 371.4 (346.2 / 396.5) | 0.61 | 0.48 | 0.91 | 0.66 |

## Leakage

VPWR power at the DC point, nW, input low / high.

| cell | A0 | A1 |
|---|---|---|
| inv_1 | 0.00669 | 2.867 |
| inv_4 | 0.01929 | 7.138 |
| buf_2 | 3.334 | 2.431 |
| buf_4 | 6.309 | 2.196 |
| buf_8 | 14.29 | 5.855 |
| clkbuf_4 | 6.389 | 2.84 |
| clkbuf_8 | 13.37 | 3.175 |
| inv_20 | 0.07046 | 43.64 |
| inv_24 | 0.08711 | 64.25 |
| inv_32 | 0.1161 | 85.66 |
| buf_20 | 35.73 | 10.91 |
| buf_24 | 42.85 | 14.19 |
| buf_32 | 55.41 | 17.82 |
| clkinv_20 | 0.07447 | 53.54 |
| clkinv_24 | 0.08711 | 64.25 |
| clkinv_32 | 0.1161 | 85.66 |
| clkbuf_20 | 28.4 | 7.177 |
| clkbuf_24 | 32.99 | 9.673 |
| clkbuf_32 | 44.02 | 11.07 |
