# inv_hvt_16

`sky130_belt_sc_16t__inv_hvt_16`: Y = (!A). Spec (`cells/belt.prs`): `A<144> -> Y-{8} ; ~A<216,hvt> -> Y+{8}`

![layout of inv_hvt_16](inv_hvt_16.png)

Area 22.52 um2 (4.14 x 5.44 um, 9 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 36.31 / 36.33 | 35.42 / 35.44 |
| Y | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | inv_hvt_16 | 85.9 | 101.4 | 70.4 | 114.5 | 55.9 | 272.8 | 36.36 | 85.8 |
| tt | hd:inv_16 | 95.9 | 110.5 | 81.3 | 125.6 | 64.9 | 285.8 | 37.98 | - |
| ss | inv_hvt_16 | 123.3 | 137.6 | 109.0 | 152.4 | 76.6 | 212.7 | 35.46 | 121.0 |
| ss | hd:inv_16 | 142.5 | 157.0 | 127.9 | 172.4 | 91.5 | 223.1 | 37.15 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 16.20 / 10.80 um = **1.50** (devices on Y in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 70.4 / 101.4 = **0.69** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 160 fF): tpLH / tpHL 131.4 / 71.9 ps, skew |tpLH - tpHL| / tp = 58.6%; rise / fall 111.4 / 51.0 ps, |rise - fall| / mean = 74.4%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001493 | 0.004461 | 0.01332 | 0.03979 | 0.1189 | 0.355 |
|---|---|---|---|---|---|---|---|
| 0.01 | 16.5 / 9.5 | 17.0 / 9.7 | 18.6 / 10.3 | 23.1 / 12.2 | 36.0 / 17.3 | 72.4 / 31.8 | 178.8 / 74.6 |
| 0.053 | 34.2 / 15.7 | 34.9 / 16.3 | 37.0 / 17.8 | 42.4 / 21.8 | 54.8 / 30.5 | 91.2 / 47.6 | 198.0 / 90.4 |
| 0.122 | 53.3 / 17.4 | 54.4 / 18.3 | 57.8 / 20.8 | 66.3 / 27.0 | 85.1 / 40.9 | 123.3 / 67.8 | 230.1 / 116.4 |
| 0.282 | 85.3 / 12.3 | 87.3 / 13.8 | 92.6 / 17.8 | 106.4 / 27.8 | 136.8 / 50.0 | 194.4 / 92.6 | 305.4 / 167.6 |
| 0.493 | 119.7 / -0.8 | 122.2 / 1.1 | 129.5 / 6.5 | 147.9 / 20.3 | 189.2 / 50.6 | 268.4 / 108.8 | 405.7 / 210.6 |

**ss**

| slew \ load | 0.0005 | 0.001493 | 0.004461 | 0.01332 | 0.03979 | 0.1189 | 0.355 |
|---|---|---|---|---|---|---|---|
| 0.01 | 22.1 / 13.0 | 22.8 / 13.3 | 24.9 / 14.2 | 31.1 / 16.9 | 48.3 / 24.3 | 96.9 / 45.6 | 239.4 / 108.5 |
| 0.053 | 42.5 / 25.0 | 43.3 / 25.6 | 45.3 / 27.4 | 51.0 / 31.8 | 67.8 / 41.6 | 116.9 / 63.4 | 260.5 / 126.3 |
| 0.122 | 67.2 / 34.2 | 68.4 / 35.2 | 72.2 / 38.1 | 81.6 / 45.3 | 102.1 / 61.2 | 150.7 / 91.7 | 294.5 / 155.5 |
| 0.282 | 108.0 / 43.6 | 110.1 / 45.4 | 116.5 / 50.1 | 132.3 / 62.1 | 166.9 / 88.2 | 230.8 / 137.6 | 373.8 / 223.0 |
| 0.493 | 148.5 / 46.2 | 151.9 / 48.7 | 160.6 / 55.2 | 183.3 / 72.3 | 232.4 / 109.1 | 322.6 / 177.8 | 480.5 / 295.2 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.01332 pF: rise 87.67 fJ, fall -28.88 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.006058 | 0.01785 | 0.01785 (when A) |
| ss | 0.07716 | 0.01616 | 0.07716 (when !A) |
