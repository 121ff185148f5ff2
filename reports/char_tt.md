# FO4 characterization, corner tt (1.80 V, 25 C)

Command: `belt char`. Corner tt: `sky130.lib.spice` section `tt`, VDD 1.80 V, 25 C. Load FO4: the cell drives 4 copies of itself; its input comes from a copy of itself that also drives 3 more copies, fed by a third copy from an ideal 100 ps ramp. Delay between 50 % crossings (FO4 = mean of tpLH and tpHL); rise, fall and input slew between 20% and 80% of VDD. E = energy per output transition drawn from the cell's own supply (FO4 load charging included), mean of the rise and fall windows (the fall window can be negative: gate coupling returns charge). Cin = charge through the input pin per input swing / VDD (FO4-loaded, Miller included). Leakage = static supply power at the DC operating point with the input low. Every netlist is simulated as written (CDL, no junction or wire capacitance); m= and nf= are expanded into separate fingers as a layout extracts them. Kit cells (hd:) come from `sky130_fd_sc_hd.cdl`, M cards converted on the fly. Max time step 5 ps; all benches of the corner in one ngspice session.

Each entry: ours / kit nearest drive.

Last column: mean delay with an ideal 60 ps (20-80 %) input ramp into a fixed 20 fF load.

| cell | kit cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | in slew ps | E fJ | Cin fF | leak nW | FO4 ours/kit | tpd 20 fF ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | hd:inv_1 | 69.6 / 81.3 | 73.3 / 95.4 | 65.9 / 67.3 | 86.0 / 103.9 | 55.2 / 55.0 | 60.8 / 68.7 | 16.0 / 15.0 | 2.2 / 2.1 | 0.003 / 0.003 | 0.86 | 114.8 / 139.5 |
| inv_2 | hd:inv_2 | 66.2 / 81.3 | 71.2 / 95.4 | 61.2 / 67.3 | 83.0 / 103.9 | 51.2 / 55.0 | 58.0 / 68.7 | 31.6 / 30.0 | 4.4 / 4.1 | 0.004 / 0.007 | 0.81 | 70.6 / 86.2 |
| inv_4 | hd:inv_4 | 66.2 / 81.3 | 71.2 / 95.4 | 61.2 / 67.3 | 83.0 / 103.9 | 51.2 / 55.0 | 58.0 / 68.7 | 63.2 / 60.0 | 8.7 / 8.2 | 0.008 / 0.014 | 0.81 | 49.3 / 59.0 |
| inv_8 | hd:inv_8 | 66.2 / 81.3 | 71.2 / 95.4 | 61.2 / 67.3 | 83.0 / 103.9 | 51.2 / 55.0 | 58.0 / 68.7 | 126.5 / 120.0 | 17.4 / 16.5 | 0.016 / 0.028 | 0.81 | 36.7 / 44.0 |
| inv_12 | hd:inv_12 | 66.2 / 81.3 | 71.2 / 95.4 | 61.2 / 67.3 | 83.0 / 103.9 | 51.2 / 55.0 | 58.0 / 68.7 | 189.7 / 179.9 | 26.2 / 24.7 | 0.024 / 0.042 | 0.81 | 31.4 / 38.3 |
| inv_16 | hd:inv_16 | 66.2 / 81.3 | 71.2 / 95.4 | 61.2 / 67.3 | 83.0 / 103.9 | 51.2 / 55.0 | 58.0 / 68.7 | 253.0 / 239.9 | 34.9 / 33.0 | 0.032 / 0.055 | 0.81 | 28.3 / 35.0 |
| buf_2 | hd:buf_2 | 72.6 / 93.0 | 73.6 / 84.1 | 71.6 / 101.9 | 39.4 / 35.1 | 24.5 / 26.3 | 31.8 / 30.5 | 26.2 / 19.3 | 2.2 / 1.3 | 0.681 / 0.015 | 0.78 | 107.5 / 148.6 |
| buf_4 | hd:buf_4 | 83.2 / 99.9 | 75.3 / 84.8 | 91.1 / 114.9 | 26.1 / 30.2 | 23.8 / 27.6 | 24.8 / 28.8 | 35.6 / 33.7 | 2.2 / 2.1 | 1.4 / 0.027 | 0.83 | 111.4 / 132.2 |
| buf_8 | hd:buf_8 | 81.0 / 89.2 | 71.8 / 83.2 | 90.2 / 95.2 | 25.0 / 38.5 | 23.4 / 25.7 | 24.3 / 31.9 | 70.9 / 83.5 | 4.4 / 6.2 | 2.7 / 0.058 | 0.91 | 96.0 / 96.4 |
| buf_12 | hd:buf_12 | 81.6 / 91.3 | 72.8 / 82.7 | 90.3 / 99.9 | 25.5 / 35.4 | 23.4 / 26.0 | 24.2 / 30.6 | 106.4 / 117.3 | 6.5 / 8.2 | 4.1 / 0.085 | 0.89 | 91.4 / 95.3 |
| buf_16 | hd:buf_16 | 81.0 / 89.2 | 71.8 / 83.2 | 90.2 / 95.2 | 25.0 / 38.5 | 23.4 / 25.7 | 24.3 / 31.9 | 141.7 / 167.1 | 8.7 / 12.3 | 5.4 / 0.116 | 0.91 | 87.9 / 87.4 |
| clkinv_4 | hd:clkinv_4 | 67.3 / 86.7 | 69.5 / 97.4 | 65.2 / 76.1 | 75.4 / 82.5 | 56.3 / 78.7 | 57.1 / 70.2 | 74.1 / 65.5 | 10.2 / 9.0 | 0.011 / 0.013 | 0.78 | 46.6 / 58.4 |
| clkinv_8 | hd:clkinv_8 | 67.3 / 86.7 | 69.5 / 97.4 | 65.2 / 76.1 | 75.4 / 82.5 | 56.3 / 78.7 | 57.1 / 70.2 | 148.3 / 131.0 | 20.4 / 18.0 | 0.022 / 0.026 | 0.78 | 35.0 / 44.8 |
| clkbuf_4 | hd:clkbuf_4 | 83.4 / 100.9 | 81.5 / 93.1 | 85.3 / 108.6 | 25.4 / 29.1 | 25.1 / 27.1 | 25.2 / 28.0 | 29.3 / 28.0 | 1.9 / 1.7 | 1.4 / 0.027 | 0.83 | 116.5 / 139.2 |
| clkbuf_8 | hd:clkbuf_8 | 92.9 / 100.9 | 89.0 / 93.1 | 96.9 / 108.6 | 25.5 / 29.1 | 24.7 / 27.1 | 25.1 / 28.0 | 64.8 / 56.0 | 3.5 / 3.4 | 3.4 / 0.054 | 0.92 | 111.1 / 120.4 |
| clkbuf_16 | hd:clkbuf_16 | 77.9 / 100.9 | 74.7 / 93.1 | 81.1 / 108.6 | 26.0 / 29.1 | 25.8 / 27.1 | 25.8 / 28.0 | 100.0 / 112.1 | 7.1 / 6.8 | 4.1 / 0.109 | 0.77 | 85.4 / 109.1 |
