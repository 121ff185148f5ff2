# inv_2

`sky130_belt_sc_16t__inv_2`: Y = (!A). Spec (`cells/belt.prs`): `A<18> -> Y- ; ~A<27> -> Y+`

![layout of inv_2](inv_2.png)

Area 7.507 um2 (1.38 x 5.44 um, 3 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 4.79 / 4.79 | 4.70 / 4.71 |
| Y | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | inv_2 | 76.9 | 82.1 | 71.6 | 98.7 | 58.6 | 37.0 | 4.79 | 75.3 |
| tt | hd:inv_2 | 94.9 | 110.0 | 79.8 | 123.1 | 63.9 | 35.3 | 4.70 | - |
| ss | inv_2 | 108.4 | 109.9 | 106.8 | 128.7 | 81.5 | 29.1 | 4.71 | 104.3 |
| ss | hd:inv_2 | 141.1 | 156.5 | 125.7 | 168.6 | 90.3 | 27.6 | 4.60 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 2.02 / 1.35 um = **1.50** (devices on Y in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 71.6 / 82.1 = **0.87** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 20 fF): tpLH / tpHL 105.8 / 73.2 ps, skew |tpLH - tpHL| / tp = 36.4%; rise / fall 92.8 / 52.0 ps, |rise - fall| / mean = 56.3%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001205 | 0.002905 | 0.007004 | 0.01688 | 0.0407 | 0.0981 |
|---|---|---|---|---|---|---|---|
| 0.01 | 16.5 / 11.5 | 18.6 / 12.6 | 23.6 / 15.3 | 35.3 / 21.5 | 62.4 / 35.9 | 126.8 / 70.5 | 281.9 / 153.7 |
| 0.053 | 30.7 / 20.4 | 33.7 / 22.7 | 39.9 / 27.4 | 51.6 / 36.2 | 78.5 / 51.7 | 143.2 / 86.3 | 298.7 / 169.6 |
| 0.122 | 43.2 / 25.2 | 47.9 / 28.8 | 57.6 / 36.2 | 75.7 / 50.0 | 106.4 / 73.7 | 170.5 / 112.2 | 325.3 / 195.2 |
| 0.282 | 61.6 / 27.7 | 68.4 / 33.1 | 82.9 / 44.3 | 110.7 / 65.6 | 158.8 / 102.4 | 236.1 / 161.9 | 389.9 / 255.7 |
| 0.493 | 80.0 / 24.9 | 88.4 / 31.8 | 106.4 / 46.7 | 142.1 / 74.8 | 206.1 / 123.6 | 310.1 / 203.3 | 476.4 / 328.2 |

**ss**

| slew \ load | 0.0005 | 0.001205 | 0.002905 | 0.007004 | 0.01688 | 0.0407 | 0.0981 |
|---|---|---|---|---|---|---|---|
| 0.01 | 21.6 / 16.2 | 24.3 / 17.9 | 30.7 / 21.8 | 45.4 / 30.8 | 79.9 / 52.0 | 162.2 / 102.7 | 360.2 / 224.7 |
| 0.053 | 37.9 / 30.5 | 41.1 / 33.1 | 47.6 / 38.4 | 62.1 / 48.2 | 96.8 / 69.6 | 179.6 / 120.5 | 377.9 / 243.0 |
| 0.122 | 53.9 / 43.6 | 59.1 / 47.7 | 69.9 / 56.1 | 89.9 / 71.8 | 125.4 / 98.5 | 208.0 / 149.6 | 406.8 / 271.6 |
| 0.282 | 74.2 / 61.2 | 82.7 / 67.7 | 100.1 / 81.1 | 132.7 / 106.2 | 187.2 / 148.8 | 275.4 / 216.7 | 473.4 / 339.5 |
| 0.493 | 90.4 / 75.3 | 101.5 / 84.3 | 124.7 / 102.3 | 168.9 / 136.4 | 244.2 / 194.5 | 361.8 / 286.9 | 562.5 / 429.6 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.007004 pF: rise 13.54 fJ, fall -2.59 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.0007587 | 0.6712 | 0.6712 (when A) |
| ss | 0.01231 | 3.155 | 3.155 (when A) |
