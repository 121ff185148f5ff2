# buf_hvt_8

`sky130_belt_sc_16t__buf_hvt_8`: X = (A). Spec (`cells/belt.prs`): `A<26> -> n1-{2} ; ~A<40,hvt> -> n1+{2} ; n1<72> -> X-{4} ; ~n1<108,hvt> -> X+{4}`

![layout of buf_hvt_8](buf_hvt_8.png)

Area 22.52 um2 (4.14 x 5.44 um, 9 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 6.92 / 6.92 | 6.76 / 6.75 |
| X | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | buf_hvt_8 | 100.1 | 94.2 | 106.1 | 44.5 | 28.6 | 98.8 | 6.92 | 99.7 |
| tt | hd:buf_8 | 110.3 | 103.3 | 117.3 | 48.9 | 32.4 | 104.6 | 7.34 | - |
| ss | buf_hvt_8 | 146.8 | 139.6 | 154.0 | 59.6 | 39.5 | 77.7 | 6.77 | 144.3 |
| ss | hd:buf_8 | 166.2 | 156.9 | 175.4 | 67.1 | 46.1 | 82.5 | 7.19 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 8.10 / 5.40 um = **1.50** (devices on X in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 106.1 / 94.2 = **1.13** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 80 fF): tpLH / tpHL 159.2 / 165.5 ps, skew |tpLH - tpHL| / tp = 3.9%; rise / fall 112.9 / 52.7 ps, |rise - fall| / mean = 72.6%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001329 | 0.00353 | 0.009381 | 0.02493 | 0.06624 | 0.176 |
|---|---|---|---|---|---|---|---|
| 0.01 | 50.8 / 78.8 | 51.8 / 79.8 | 54.5 / 82.2 | 60.9 / 87.6 | 76.3 / 98.4 | 114.7 / 119.3 | 214.2 / 163.1 |
| 0.053 | 66.9 / 97.3 | 67.9 / 98.3 | 70.5 / 100.8 | 76.8 / 106.1 | 92.1 / 116.9 | 130.4 / 137.8 | 229.7 / 181.6 |
| 0.122 | 89.5 / 129.4 | 90.6 / 130.4 | 93.3 / 132.8 | 99.8 / 138.2 | 115.0 / 148.9 | 153.2 / 169.8 | 252.5 / 213.7 |
| 0.282 | 120.2 / 197.7 | 121.5 / 198.8 | 124.7 / 201.6 | 131.9 / 207.7 | 147.8 / 219.5 | 186.0 / 241.4 | 285.4 / 285.8 |
| 0.493 | 142.3 / 266.9 | 143.9 / 268.3 | 147.7 / 271.7 | 156.1 / 279.0 | 173.2 / 293.0 | 211.7 / 317.6 | 310.9 / 364.3 |

**ss**

| slew \ load | 0.0005 | 0.001329 | 0.00353 | 0.009381 | 0.02493 | 0.06624 | 0.176 |
|---|---|---|---|---|---|---|---|
| 0.01 | 75.6 / 112.2 | 77.1 / 113.5 | 80.8 / 116.9 | 89.8 / 124.3 | 110.9 / 139.4 | 162.6 / 169.2 | 296.0 / 232.6 |
| 0.053 | 93.6 / 131.8 | 95.0 / 133.2 | 98.7 / 136.5 | 107.7 / 143.9 | 128.7 / 159.0 | 180.4 / 188.7 | 313.8 / 252.2 |
| 0.122 | 122.7 / 165.7 | 124.2 / 167.1 | 127.8 / 170.4 | 136.7 / 177.8 | 157.5 / 192.8 | 209.0 / 222.4 | 342.6 / 285.9 |
| 0.282 | 175.4 / 245.2 | 177.0 / 246.6 | 181.0 / 250.0 | 190.5 / 257.4 | 212.0 / 272.4 | 263.6 / 302.1 | 397.2 / 365.8 |
| 0.493 | 223.1 / 335.1 | 225.0 / 336.7 | 229.6 / 340.8 | 240.0 / 349.4 | 262.6 / 366.4 | 314.6 / 397.9 | 448.3 / 462.8 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.009381 pF: rise 39.79 fJ, fall 62.50 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.009649 | 0.007968 | 0.009649 (when !A) |
| ss | 0.0176 | 0.04214 | 0.04214 (when A) |
