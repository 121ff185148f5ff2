# buf_8

`sky130_belt_sc_16t__buf_8`: X = (A). Spec (`cells/belt.prs`): `A<26> -> n1-{2} ; ~A<40> -> n1+{2} ; n1<72> -> X-{5} ; ~n1<144> -> X+{5}`

![layout of buf_8](buf_8.png)

Area 25.02 um2 (4.60 x 5.44 um, 10 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 7.15 / 7.15 | 7.02 / 7.03 |
| X | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | buf_8 | 89.3 | 78.2 | 100.4 | 30.8 | 29.4 | 110.1 | 7.15 | 88.1 |
| tt | hd:buf_8 | 110.3 | 103.3 | 117.3 | 48.9 | 32.4 | 104.6 | 7.34 | - |
| ss | buf_8 | 128.0 | 114.0 | 141.9 | 41.3 | 40.8 | 87.2 | 7.03 | 125.3 |
| ss | hd:buf_8 | 166.2 | 156.9 | 175.4 | 67.1 | 46.1 | 82.5 | 7.19 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 10.80 / 5.40 um = **2.00** (devices on X in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 100.4 / 78.2 = **1.28** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 400 fF): tpLH / tpHL 290.3 / 275.5 ps, skew |tpLH - tpHL| / tp = 5.2%; rise / fall 305.4 / 199.5 ps, |rise - fall| / mean = 41.9%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001594 | 0.005082 | 0.0162 | 0.05165 | 0.1647 | 0.525 |
|---|---|---|---|---|---|---|---|
| 0.01 | 49.5 / 74.1 | 50.5 / 75.2 | 53.3 / 78.6 | 60.8 / 87.1 | 80.6 / 106.8 | 138.7 / 153.4 | 320.7 / 286.5 |
| 0.053 | 65.5 / 90.1 | 66.4 / 91.2 | 69.2 / 94.6 | 76.7 / 103.1 | 96.4 / 122.6 | 154.5 / 169.3 | 336.9 / 302.5 |
| 0.122 | 88.6 / 117.8 | 89.7 / 119.0 | 92.7 / 122.3 | 100.5 / 130.7 | 120.3 / 150.2 | 178.3 / 197.0 | 360.8 / 330.2 |
| 0.282 | 119.9 / 168.4 | 121.3 / 169.8 | 125.3 / 173.8 | 135.0 / 183.7 | 156.6 / 205.4 | 214.8 / 253.8 | 397.2 / 387.2 |
| 0.493 | 143.8 / 213.0 | 145.5 / 214.6 | 150.3 / 219.2 | 162.0 / 231.0 | 186.4 / 256.0 | 245.2 / 307.6 | 427.2 / 442.6 |

**ss**

| slew \ load | 0.0005 | 0.001594 | 0.005082 | 0.0162 | 0.05165 | 0.1647 | 0.525 |
|---|---|---|---|---|---|---|---|
| 0.01 | 71.7 / 102.7 | 73.1 / 104.3 | 77.0 / 108.8 | 87.3 / 120.6 | 113.7 / 148.4 | 188.2 / 216.5 | 421.2 / 415.3 |
| 0.053 | 89.4 / 119.4 | 90.7 / 120.9 | 94.6 / 125.4 | 105.0 / 137.2 | 131.4 / 165.0 | 205.9 / 233.2 | 439.1 / 432.1 |
| 0.122 | 118.6 / 147.9 | 119.9 / 149.5 | 123.8 / 154.0 | 134.1 / 165.6 | 160.3 / 193.2 | 234.8 / 261.5 | 468.4 / 460.5 |
| 0.282 | 171.7 / 209.3 | 173.4 / 211.0 | 178.1 / 215.8 | 189.9 / 228.2 | 217.5 / 256.7 | 292.3 / 325.3 | 525.9 / 524.6 |
| 0.493 | 219.7 / 265.9 | 221.8 / 267.9 | 227.6 / 273.6 | 241.7 / 287.9 | 272.1 / 319.4 | 347.9 / 391.2 | 581.2 / 591.0 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.0162 pF: rise 52.89 fJ, fall 70.58 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 3.479 | 1.166 | 3.479 (when !A) |
| ss | 16.16 | 5.844 | 16.16 (when !A) |
