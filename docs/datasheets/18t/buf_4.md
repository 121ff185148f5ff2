# buf_4

`sky130_belt_sc_18t__buf_4`: X = (A). Spec (`cells/belt_18t.prs`): `A<11> -> n1- ; ~A<11> -> n1+ ; n1<36> -> X-{2} ; ~n1<54> -> X+{2}`

![layout of buf_4](buf_4.png)

Area 16.89 um2 (2.76 x 6.12 um, 6 sites of belt_18t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 2.61 / 2.61 | 2.56 / 2.56 |
| X | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | buf_4 | 102.5 | 79.6 | 125.4 | 30.9 | 32.2 | 43.6 | 2.62 | 102.2 |
| tt | hd:buf_4 | 124.7 | 107.2 | 142.2 | 39.8 | 35.1 | 43.3 | 2.58 | - |
| ss | buf_4 | 147.6 | 116.6 | 178.6 | 41.5 | 44.0 | 34.5 | 2.56 | 146.3 |
| ss | hd:buf_4 | 188.1 | 164.9 | 211.2 | 56.5 | 48.7 | 34.2 | 2.53 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 4.05 / 2.70 um = **1.50** (devices on X in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 125.4 / 79.6 = **1.58** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 40 fF): tpLH / tpHL 144.4 / 188.5 ps, skew |tpLH - tpHL| / tp = 26.5%; rise / fall 88.4 / 61.4 ps, |rise - fall| / mean = 36.1%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001354 | 0.003666 | 0.009925 | 0.02687 | 0.07276 | 0.197 |
|---|---|---|---|---|---|---|---|
| 0.01 | 52.2 / 99.2 | 54.1 / 101.6 | 58.6 / 107.1 | 68.9 / 118.7 | 93.2 / 140.8 | 155.9 / 183.7 | 323.9 / 278.6 |
| 0.053 | 68.4 / 114.7 | 70.3 / 117.1 | 74.8 / 122.5 | 85.0 / 134.1 | 109.3 / 156.2 | 172.0 / 199.1 | 339.8 / 294.0 |
| 0.122 | 92.3 / 142.3 | 94.3 / 144.7 | 99.0 / 150.1 | 109.4 / 161.6 | 133.5 / 183.8 | 196.1 / 226.7 | 363.8 / 321.6 |
| 0.282 | 125.0 / 202.8 | 127.7 / 205.3 | 133.6 / 211.2 | 145.7 / 223.5 | 170.8 / 246.6 | 233.2 / 290.1 | 401.2 / 385.2 |
| 0.493 | 149.7 / 260.1 | 152.9 / 263.1 | 160.0 / 269.8 | 174.3 / 284.0 | 201.4 / 310.3 | 263.9 / 357.4 | 431.4 / 454.6 |

**ss**

| slew \ load | 0.0005 | 0.001354 | 0.003666 | 0.009925 | 0.02687 | 0.07276 | 0.197 |
|---|---|---|---|---|---|---|---|
| 0.01 | 75.9 / 140.1 | 78.5 / 143.4 | 84.8 / 150.9 | 98.8 / 166.9 | 130.9 / 197.8 | 211.2 / 258.8 | 426.0 / 396.6 |
| 0.053 | 93.9 / 156.2 | 96.5 / 159.4 | 102.8 / 166.9 | 116.8 / 182.8 | 148.9 / 213.7 | 229.3 / 274.8 | 444.0 / 412.6 |
| 0.122 | 123.4 / 184.1 | 126.0 / 187.3 | 132.2 / 194.8 | 146.1 / 210.7 | 177.9 / 241.5 | 258.3 / 302.5 | 473.2 / 440.4 |
| 0.282 | 178.3 / 250.7 | 181.4 / 254.0 | 188.6 / 261.5 | 203.7 / 277.3 | 236.4 / 308.2 | 316.7 / 369.2 | 531.5 / 507.3 |
| 0.493 | 227.8 / 322.5 | 231.7 / 326.3 | 240.3 / 334.9 | 257.8 / 352.6 | 292.3 / 386.0 | 373.1 / 449.1 | 588.1 / 587.8 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.009925 pF: rise 22.79 fJ, fall 29.81 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 1.343 | 0.3689 | 1.343 (when !A) |
| ss | 6.309 | 2.196 | 6.309 (when !A) |
