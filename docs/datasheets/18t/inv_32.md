# inv_32

`sky130_belt_sc_18t__inv_32`: Y = (!A). Spec (`cells/belt_18t.prs`): `A<288> -> Y-{24} ; ~A<864> -> Y+{24}`

![layout of inv_32](inv_32.png)

Area 67.56 um2 (11.04 x 6.12 um, 24 sites of belt_18t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 114.04 / 114.00 | 112.28 / 112.41 |
| Y | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | inv_32 | 77.4 | 76.9 | 77.9 | 76.8 | 73.2 | 849.7 | 113.77 | 73.4 |
| tt | hd:inv_16 | 95.9 | 110.5 | 81.3 | 125.6 | 64.9 | 285.8 | 37.98 | - |
| ss | inv_32 | 111.3 | 107.7 | 114.9 | 102.6 | 108.6 | 667.9 | 112.43 | 105.3 |
| ss | hd:inv_16 | 142.4 | 157.0 | 127.9 | 172.4 | 91.5 | 223.1 | 37.15 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 64.80 / 21.60 um = **3.00** (devices on Y in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 77.9 / 76.9 = **1.01** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 1600 fF): tpLH / tpHL 182.3 / 196.8 ps, skew |tpLH - tpHL| / tp = 7.7%; rise / fall 203.4 / 198.7 ps, |rise - fall| / mean = 2.3%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.002148 | 0.009225 | 0.03962 | 0.1702 | 0.731 | 3.14 |
|---|---|---|---|---|---|---|---|
| 0.01 | 10.5 / 12.2 | 10.6 / 12.4 | 11.3 / 13.2 | 14.3 / 16.6 | 26.0 / 29.7 | 73.6 / 82.4 | 276.2 / 306.1 |
| 0.053 | 19.5 / 21.3 | 19.9 / 21.6 | 21.5 / 23.2 | 27.1 / 28.6 | 42.8 / 44.8 | 90.4 / 98.0 | 293.7 / 322.2 |
| 0.122 | 25.4 / 27.0 | 26.0 / 27.6 | 28.4 / 29.9 | 37.1 / 38.4 | 61.9 / 63.4 | 118.3 / 123.8 | 321.2 / 348.1 |
| 0.282 | 32.6 / 32.5 | 33.4 / 33.3 | 36.8 / 36.8 | 49.5 / 49.5 | 87.5 / 87.6 | 175.4 / 178.6 | 385.3 / 409.1 |
| 0.493 | 38.3 / 35.2 | 39.3 / 36.3 | 43.5 / 40.8 | 59.4 / 57.0 | 108.3 / 106.5 | 226.7 / 227.3 | 471.7 / 490.4 |

**ss**

| slew \ load | 0.0005 | 0.002148 | 0.009225 | 0.03962 | 0.1702 | 0.731 | 3.14 |
|---|---|---|---|---|---|---|---|
| 0.01 | 13.2 / 17.8 | 13.4 / 18.0 | 14.3 / 19.3 | 18.1 / 24.3 | 32.9 / 43.9 | 93.7 / 123.0 | 353.7 / 459.7 |
| 0.053 | 25.2 / 31.9 | 25.7 / 32.3 | 27.4 / 34.0 | 33.5 / 40.2 | 50.4 / 60.3 | 111.6 / 140.5 | 371.6 / 477.9 |
| 0.122 | 33.0 / 45.9 | 33.7 / 46.5 | 36.5 / 49.2 | 46.6 / 59.1 | 74.5 / 87.8 | 140.5 / 169.3 | 400.7 / 507.0 |
| 0.282 | 39.5 / 66.2 | 40.6 / 67.2 | 45.0 / 71.5 | 61.1 / 87.0 | 107.0 / 132.6 | 206.1 / 237.9 | 468.1 / 575.4 |
| 0.493 | 41.1 / 85.0 | 42.5 / 86.4 | 48.3 / 92.1 | 69.5 / 112.8 | 131.7 / 174.1 | 269.9 / 316.9 | 557.6 / 666.2 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.03962 pF: rise 317.83 fJ, fall -129.07 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.007964 | 19.12 | 19.12 (when A) |
| ss | 0.1162 | 85.66 | 85.66 (when A) |
