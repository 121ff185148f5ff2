# clkinv_20

`sky130_belt_sc_18t__clkinv_20`: Y = (!A). Spec (`cells/belt_18t.prs`): `A<180> -> Y-{15} ; ~A<540> -> Y+{15}`

![layout of clkinv_20](clkinv_20.png)

Area 45.04 um2 (7.36 x 6.12 um, 16 sites of belt_18t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 71.28 / 71.20 | 70.20 / 70.25 |
| Y | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | clkinv_20 | 77.6 | 77.1 | 78.2 | 77.2 | 73.4 | 532.9 | 71.21 | 73.7 |
| tt | hd:clkinv_16 | 107.6 | 118.4 | 96.9 | 105.9 | 99.7 | 328.1 | 43.73 | - |
| ss | clkinv_20 | 111.7 | 108.0 | 115.3 | 103.0 | 109.0 | 418.9 | 70.35 | 105.9 |
| ss | hd:clkinv_16 | 171.1 | 183.4 | 158.8 | 149.9 | 162.2 | 256.8 | 42.90 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 40.50 / 13.50 um = **3.00** (devices on Y in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 78.2 / 77.1 = **1.01** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 1000 fF): tpLH / tpHL 182.4 / 196.9 ps, skew |tpLH - tpHL| / tp = 7.7%; rise / fall 203.6 / 198.9 ps, |rise - fall| / mean = 2.3%.
- Balance target (clock cell, reports/sizing.md): both <= 10%: **met**.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001985 | 0.007884 | 0.0313 | 0.1243 | 0.4936 | 1.96 |
|---|---|---|---|---|---|---|---|
| 0.01 | 10.6 / 12.4 | 10.9 / 12.7 | 11.8 / 13.8 | 15.4 / 17.8 | 28.6 / 32.6 | 78.6 / 88.0 | 276.4 / 306.1 |
| 0.053 | 19.9 / 21.7 | 20.5 / 22.2 | 22.5 / 24.1 | 29.0 / 30.5 | 45.4 / 47.7 | 95.6 / 103.6 | 293.1 / 322.1 |
| 0.122 | 26.0 / 27.6 | 26.8 / 28.4 | 29.9 / 31.4 | 40.0 / 41.3 | 66.2 / 67.8 | 123.3 / 129.6 | 320.5 / 348.3 |
| 0.282 | 33.4 / 33.4 | 34.6 / 34.5 | 39.0 / 39.0 | 53.8 / 53.8 | 94.3 / 94.6 | 182.3 / 185.7 | 385.1 / 409.3 |
| 0.493 | 39.3 / 36.3 | 40.8 / 37.8 | 46.2 / 43.6 | 64.9 / 62.6 | 117.3 / 115.5 | 236.0 / 237.2 | 471.6 / 490.1 |

**ss**

| slew \ load | 0.0005 | 0.001985 | 0.007884 | 0.0313 | 0.1243 | 0.4936 | 1.96 |
|---|---|---|---|---|---|---|---|
| 0.01 | 13.4 / 18.1 | 13.7 / 18.5 | 14.9 / 20.1 | 19.5 / 26.2 | 36.2 / 48.3 | 100.1 / 131.6 | 352.9 / 459.8 |
| 0.053 | 25.7 / 32.3 | 26.3 / 32.9 | 28.5 / 35.1 | 35.5 / 42.3 | 53.8 / 64.7 | 118.0 / 149.1 | 371.1 / 477.6 |
| 0.122 | 33.8 / 46.6 | 34.7 / 47.5 | 38.3 / 51.0 | 50.0 / 62.4 | 79.3 / 93.0 | 147.0 / 177.8 | 400.3 / 507.1 |
| 0.282 | 40.6 / 67.3 | 42.2 / 68.7 | 47.9 / 74.2 | 66.6 / 92.3 | 114.9 / 140.8 | 213.6 / 246.3 | 467.4 / 574.9 |
| 0.493 | 42.6 / 86.4 | 44.5 / 88.4 | 52.1 / 95.8 | 76.7 / 120.0 | 142.7 / 185.3 | 280.4 / 328.0 | 557.4 / 666.1 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.0313 pF: rise 199.28 fJ, fall -78.71 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.004979 | 11.95 | 11.95 (when A) |
| ss | 0.07447 | 53.54 | 53.54 (when A) |
