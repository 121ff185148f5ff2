# buf_4

`sky130_belt_sc_16t__buf_4`: X = (A). Spec (`cells/belt.prs`): `A<11> -> n1- ; ~A<11> -> n1+ ; n1<36> -> X-{2} ; ~n1<54> -> X+{2}`

![layout of buf_4](buf_4.png)

Area 15.01 um2 (2.76 x 5.44 um, 6 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 2.61 / 2.61 | 2.56 / 2.57 |
| X | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | buf_4 | 102.6 | 79.7 | 125.6 | 30.9 | 32.2 | 43.6 | 2.62 | 102.3 |
| tt | hd:buf_4 | 124.7 | 107.2 | 142.2 | 39.8 | 35.1 | 43.3 | 2.58 | - |
| ss | buf_4 | 147.7 | 116.7 | 178.8 | 41.6 | 44.0 | 34.5 | 2.56 | 146.4 |
| ss | hd:buf_4 | 188.1 | 164.9 | 211.3 | 56.5 | 48.7 | 34.2 | 2.53 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 4.05 / 2.70 um = **1.50** (devices on X in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 125.6 / 79.7 = **1.58** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 40 fF): tpLH / tpHL 144.5 / 188.6 ps, skew |tpLH - tpHL| / tp = 26.5%; rise / fall 88.4 / 61.4 ps, |rise - fall| / mean = 36.1%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001354 | 0.003666 | 0.009925 | 0.02687 | 0.07276 | 0.197 |
|---|---|---|---|---|---|---|---|
| 0.01 | 52.3 / 99.3 | 54.2 / 101.7 | 58.7 / 107.2 | 68.9 / 118.8 | 93.3 / 140.9 | 156.0 / 183.9 | 323.7 / 278.7 |
| 0.053 | 68.5 / 114.8 | 70.4 / 117.2 | 74.8 / 122.6 | 85.1 / 134.2 | 109.3 / 156.3 | 172.1 / 199.3 | 339.9 / 294.1 |
| 0.122 | 92.3 / 142.4 | 94.4 / 144.8 | 99.0 / 150.2 | 109.4 / 161.7 | 133.6 / 183.8 | 196.1 / 226.8 | 364.2 / 321.7 |
| 0.282 | 125.1 / 202.9 | 127.8 / 205.4 | 133.7 / 211.4 | 145.8 / 223.7 | 170.9 / 246.7 | 233.3 / 290.2 | 401.2 / 385.3 |
| 0.493 | 149.9 / 260.3 | 153.0 / 263.2 | 160.1 / 270.0 | 174.5 / 284.2 | 201.5 / 310.5 | 264.0 / 357.6 | 431.5 / 454.8 |

**ss**

| slew \ load | 0.0005 | 0.001354 | 0.003666 | 0.009925 | 0.02687 | 0.07276 | 0.197 |
|---|---|---|---|---|---|---|---|
| 0.01 | 76.0 / 140.3 | 78.6 / 143.5 | 84.8 / 151.1 | 98.9 / 167.0 | 131.0 / 197.9 | 211.3 / 258.9 | 425.6 / 396.8 |
| 0.053 | 94.0 / 156.3 | 96.6 / 159.5 | 102.9 / 167.0 | 116.9 / 182.9 | 149.0 / 213.9 | 229.4 / 274.9 | 443.8 / 412.8 |
| 0.122 | 123.5 / 184.3 | 126.1 / 187.5 | 132.3 / 195.0 | 146.2 / 210.9 | 178.0 / 241.6 | 258.5 / 302.7 | 473.3 / 440.6 |
| 0.282 | 178.4 / 251.0 | 181.5 / 254.2 | 188.7 / 261.7 | 203.8 / 277.5 | 236.5 / 308.3 | 316.7 / 369.4 | 531.7 / 507.4 |
| 0.493 | 228.0 / 322.8 | 231.8 / 326.5 | 240.5 / 335.1 | 257.9 / 352.9 | 292.4 / 386.2 | 373.2 / 449.3 | 588.0 / 587.9 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.009925 pF: rise 22.80 fJ, fall 29.86 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 1.343 | 0.3689 | 1.343 (when !A) |
| ss | 6.309 | 2.196 | 6.309 (when !A) |
