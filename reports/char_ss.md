# FO4 characterization, corner ss (1.60 V, 100 C)

Command: `belt char`. Corner ss: `sky130.lib.spice` section `ss`, VDD 1.60 V, 100 C. Load FO4: the cell drives 4 copies of itself; its input comes from a copy of itself that also drives 3 more copies, fed by a third copy from an ideal 100 ps ramp. Delay between 50 % crossings (FO4 = mean of tpLH and tpHL); rise, fall and input slew between 20% and 80% of VDD. E = energy per output transition drawn from the cell's own supply (FO4 load charging included), mean of the rise and fall windows (the fall window can be negative: gate coupling returns charge). Cin = charge through the input pin per input swing / VDD (FO4-loaded, Miller included). Leakage = static supply power at the DC operating point with the input low. Every netlist is simulated as written (CDL, no junction or wire capacitance); m= and nf= are expanded into separate fingers as a layout extracts them. Kit cells (hd:) come from `sky130_fd_sc_hd.cdl`, M cards converted on the fly. Max time step 5 ps; all benches of the corner in one ngspice session.

Each entry: ours / kit nearest drive.

Last column: mean delay with an ideal 60 ps (20-80 %) input ramp into a fixed 20 fF load.

| cell | kit cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | in slew ps | E fJ | Cin fF | leak nW | FO4 ours/kit | tpd 20 fF ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | hd:inv_1 | 98.7 / 119.8 | 97.7 / 133.5 | 99.8 / 106.2 | 111.1 / 140.9 | 79.3 / 77.2 | 81.7 / 94.3 | 12.5 / 11.6 | 2.2 / 2.0 | 0.007 / 0.007 | 0.82 | 150.7 / 190.9 |
| inv_2 | hd:inv_2 | 92.4 / 119.8 | 93.6 / 133.5 | 91.2 / 106.2 | 106.3 / 140.9 | 71.4 / 77.2 | 76.4 / 94.3 | 24.7 / 23.3 | 4.3 / 4.0 | 0.011 / 0.014 | 0.77 | 89.5 / 115.0 |
| inv_4 | hd:inv_4 | 92.4 / 119.8 | 93.6 / 133.5 | 91.2 / 106.2 | 106.3 / 140.9 | 71.4 / 77.2 | 76.4 / 94.3 | 49.4 / 46.6 | 8.5 / 8.0 | 0.022 / 0.028 | 0.77 | 61.3 / 76.7 |
| inv_8 | hd:inv_8 | 92.4 / 119.8 | 93.6 / 133.5 | 91.2 / 106.2 | 106.3 / 140.9 | 71.4 / 77.2 | 76.4 / 94.3 | 98.7 / 93.1 | 17.1 / 16.0 | 0.044 / 0.057 | 0.77 | 46.5 / 56.9 |
| inv_12 | hd:inv_12 | 92.4 / 119.8 | 93.6 / 133.5 | 91.2 / 106.2 | 106.3 / 140.9 | 71.4 / 77.2 | 76.4 / 94.3 | 148.1 / 139.7 | 25.6 / 24.0 | 0.066 / 0.085 | 0.77 | 40.5 / 49.7 |
| inv_16 | hd:inv_16 | 92.4 / 119.8 | 93.6 / 133.5 | 91.2 / 106.2 | 106.3 / 140.9 | 71.4 / 77.2 | 76.4 / 94.3 | 197.4 / 186.2 | 34.2 / 32.1 | 0.088 / 0.113 | 0.77 | 37.1 / 45.8 |
| buf_2 | hd:buf_2 | 102.9 / 143.8 | 104.9 / 133.0 | 100.8 / 154.6 | 50.1 / 48.5 | 34.0 / 37.1 | 41.7 / 42.5 | 20.5 / 15.0 | 2.2 / 1.3 | 3.2 / 0.010 | 0.72 | 142.1 / 213.0 |
| buf_4 | hd:buf_4 | 118.3 / 148.8 | 110.1 / 129.1 | 126.5 / 168.4 | 35.7 / 42.7 | 31.8 / 37.7 | 33.6 / 40.0 | 27.9 / 26.4 | 2.2 / 2.0 | 6.3 / 0.022 | 0.80 | 149.1 / 185.1 |
| buf_8 | hd:buf_8 | 113.9 / 132.9 | 102.8 / 125.0 | 125.0 / 140.7 | 33.8 / 52.5 | 31.3 / 36.0 | 32.3 / 44.0 | 55.6 / 65.3 | 4.3 / 6.0 | 12.7 / 0.051 | 0.86 | 126.9 / 133.1 |
| buf_12 | hd:buf_12 | 115.5 / 136.1 | 105.8 / 124.9 | 125.2 / 147.2 | 34.2 / 48.7 | 31.3 / 36.0 | 32.6 / 42.2 | 83.5 / 91.7 | 6.4 / 8.0 | 19.0 / 0.072 | 0.85 | 121.2 / 131.6 |
| buf_16 | hd:buf_16 | 113.9 / 132.9 | 102.8 / 125.0 | 125.0 / 140.7 | 33.8 / 52.5 | 31.3 / 36.0 | 32.3 / 44.0 | 111.2 / 130.5 | 8.6 / 12.0 | 25.3 / 0.101 | 0.86 | 115.9 / 120.2 |
| clkinv_4 | hd:clkinv_4 | 95.5 / 136.4 | 94.0 / 148.4 | 97.0 / 124.5 | 98.3 / 117.3 | 81.2 / 126.6 | 77.6 / 105.2 | 58.0 / 51.0 | 10.1 / 8.8 | 0.020 / 0.011 | 0.70 | 58.1 / 79.2 |
| clkinv_8 | hd:clkinv_8 | 95.5 / 136.4 | 94.0 / 148.4 | 97.0 / 124.5 | 98.3 / 117.3 | 81.2 / 126.6 | 77.6 / 105.2 | 115.9 / 101.9 | 20.1 / 17.6 | 0.039 / 0.022 | 0.70 | 44.9 / 59.1 |
| clkbuf_4 | hd:clkbuf_4 | 131.8 / 158.0 | 144.0 / 151.2 | 119.6 / 164.8 | 39.2 / 42.3 | 34.6 / 39.7 | 36.7 / 40.9 | 22.9 / 21.9 | 1.8 / 1.7 | 6.4 / 0.017 | 0.83 | 171.2 / 203.8 |
| clkbuf_8 | hd:clkbuf_8 | 132.9 / 158.0 | 130.6 / 151.2 | 135.2 / 164.8 | 35.4 / 42.3 | 33.6 / 39.7 | 34.5 / 40.9 | 50.9 / 43.8 | 3.5 / 3.3 | 15.8 / 0.035 | 0.84 | 149.9 / 175.5 |
| clkbuf_16 | hd:clkbuf_16 | 111.9 / 158.0 | 108.9 / 151.2 | 114.8 / 164.8 | 35.3 / 42.3 | 36.2 / 39.7 | 35.5 / 40.9 | 78.7 / 87.6 | 7.0 / 6.7 | 19.2 / 0.070 | 0.71 | 113.7 / 158.5 |
