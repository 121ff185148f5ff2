# buf_2

`sky130_belt_sc_18t__buf_2`: X = (A). Spec (`cells/belt_18t.prs`): `A<5> -> n1- ; ~A<12> -> n1+ ; n1<18> -> X- ; ~n1<31> -> X+`

![layout of buf_2](buf_2.png)

Area 14.08 um2 (2.30 x 6.12 um, 5 sites of belt_18t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 2.02 / 2.01 | 1.96 / 1.96 |
| X | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | buf_2 | 95.0 | 98.1 | 91.8 | 40.2 | 29.7 | 29.9 | 2.02 | 93.9 |
| tt | hd:buf_2 | 126.0 | 115.7 | 136.4 | 51.0 | 36.2 | 27.0 | 1.92 | - |
| ss | buf_2 | 150.5 | 170.0 | 131.0 | 57.3 | 41.5 | 23.7 | 1.96 | 146.8 |
| ss | hd:buf_2 | 197.7 | 185.1 | 210.3 | 70.5 | 52.5 | 21.2 | 1.88 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 2.33 / 1.35 um = **1.72** (devices on X in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 91.8 / 98.1 = **0.94** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 20 fF): tpLH / tpHL 144.6 / 142.4 ps, skew |tpLH - tpHL| / tp = 1.6%; rise / fall 80.9 / 51.8 ps, |rise - fall| / mean = 43.8%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.00123 | 0.003028 | 0.00745 | 0.01833 | 0.04511 | 0.111 |
|---|---|---|---|---|---|---|---|
| 0.01 | 62.9 / 66.9 | 65.4 / 69.3 | 71.0 / 74.4 | 82.9 / 84.7 | 109.6 / 104.6 | 173.0 / 146.0 | 328.1 / 241.8 |
| 0.053 | 77.6 / 83.2 | 80.1 / 85.5 | 85.7 / 90.7 | 97.6 / 100.9 | 124.2 / 120.8 | 187.6 / 162.2 | 342.7 / 258.2 |
| 0.122 | 101.1 / 110.3 | 103.7 / 112.7 | 109.4 / 117.9 | 121.3 / 128.1 | 147.8 / 148.1 | 211.1 / 189.7 | 365.8 / 285.7 |
| 0.282 | 135.0 / 155.4 | 138.3 / 158.3 | 145.2 / 164.6 | 158.5 / 176.5 | 185.7 / 198.4 | 248.9 / 241.5 | 403.8 / 337.6 |
| 0.493 | 161.1 / 194.1 | 165.1 / 197.6 | 173.3 / 205.0 | 188.7 / 219.0 | 217.3 / 243.5 | 280.5 / 288.7 | 435.1 / 386.1 |

**ss**

| slew \ load | 0.0005 | 0.00123 | 0.003028 | 0.00745 | 0.01833 | 0.04511 | 0.111 |
|---|---|---|---|---|---|---|---|
| 0.01 | 110.8 / 93.5 | 114.7 / 96.8 | 123.2 / 103.8 | 140.8 / 118.2 | 177.2 / 146.5 | 259.1 / 206.5 | 457.2 / 347.3 |
| 0.053 | 129.3 / 110.7 | 133.2 / 113.9 | 141.8 / 120.9 | 159.3 / 135.2 | 195.7 / 163.6 | 277.7 / 223.7 | 476.1 / 364.5 |
| 0.122 | 160.9 / 139.0 | 164.8 / 142.2 | 173.3 / 149.2 | 190.8 / 163.4 | 227.0 / 191.8 | 309.0 / 252.0 | 507.5 / 392.9 |
| 0.282 | 233.7 / 194.5 | 237.8 / 198.1 | 246.5 / 205.8 | 264.2 / 221.1 | 300.4 / 250.7 | 382.3 / 311.4 | 580.5 / 452.3 |
| 0.493 | 311.1 / 241.4 | 316.1 / 245.6 | 326.3 / 254.6 | 345.9 / 271.8 | 383.9 / 303.9 | 466.2 / 367.1 | 664.5 / 509.0 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.00745 pF: rise 13.52 fJ, fall 19.58 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.7261 | 0.4297 | 0.7261 (when !A) |
| ss | 3.334 | 2.431 | 3.334 (when !A) |
