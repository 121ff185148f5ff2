# buf_hvt_4

`sky130_belt_sc_16t__buf_hvt_4`: X = (A). Spec (`cells/belt.prs`): `A<11> -> n1- ; ~A<11,hvt> -> n1+ ; n1<36> -> X-{2} ; ~n1<54,hvt> -> X+{2}`

![layout of buf_hvt_4](buf_hvt_4.png)

Area 15.01 um2 (2.76 x 5.44 um, 6 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 2.55 / 2.55 | 2.49 / 2.48 |
| X | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | buf_hvt_4 | 124.1 | 90.5 | 157.6 | 36.7 | 37.2 | 42.7 | 2.55 | 123.7 |
| tt | hd:buf_4 | 124.7 | 107.2 | 142.2 | 39.8 | 35.1 | 43.3 | 2.58 | - |
| ss | buf_hvt_4 | 185.1 | 136.0 | 234.2 | 50.5 | 51.4 | 33.6 | 2.49 | 183.0 |
| ss | hd:buf_4 | 188.1 | 164.9 | 211.3 | 56.5 | 48.7 | 34.2 | 2.53 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 4.05 / 2.70 um = **1.50** (devices on X in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 157.6 / 90.5 = **1.74** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 40 fF): tpLH / tpHL 166.8 / 225.4 ps, skew |tpLH - tpHL| / tp = 29.9%; rise / fall 113.3 / 66.1 ps, |rise - fall| / mean = 52.6%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001184 | 0.002803 | 0.006637 | 0.01571 | 0.03721 | 0.0881 |
|---|---|---|---|---|---|---|---|
| 0.01 | 57.0 / 127.2 | 58.8 / 129.4 | 62.7 / 134.0 | 71.0 / 142.7 | 88.8 / 158.0 | 128.6 / 183.9 | 220.9 / 230.0 |
| 0.053 | 73.3 / 144.7 | 75.1 / 146.9 | 78.9 / 151.5 | 87.2 / 160.1 | 104.8 / 175.4 | 144.6 / 201.3 | 236.8 / 247.5 |
| 0.122 | 97.6 / 176.0 | 99.4 / 178.2 | 103.4 / 182.7 | 111.7 / 191.3 | 129.2 / 206.6 | 168.8 / 232.5 | 261.1 / 278.6 |
| 0.282 | 132.2 / 250.5 | 134.4 / 252.6 | 139.0 / 257.2 | 148.1 / 265.9 | 166.3 / 281.1 | 205.9 / 306.9 | 297.9 / 353.1 |
| 0.493 | 157.9 / 336.5 | 160.5 / 339.1 | 166.0 / 344.3 | 176.4 / 354.3 | 195.7 / 371.3 | 235.6 / 399.1 | 327.7 / 446.4 |

**ss**

| slew \ load | 0.0005 | 0.001184 | 0.002803 | 0.006637 | 0.01571 | 0.03721 | 0.0881 |
|---|---|---|---|---|---|---|---|
| 0.01 | 85.5 / 187.8 | 88.0 / 190.8 | 93.5 / 197.2 | 105.2 / 209.4 | 129.6 / 231.0 | 183.3 / 268.1 | 306.9 / 334.7 |
| 0.053 | 103.7 / 206.4 | 106.2 / 209.5 | 111.7 / 215.8 | 123.3 / 228.0 | 147.8 / 249.6 | 201.4 / 286.6 | 325.3 / 353.3 |
| 0.122 | 133.3 / 239.2 | 135.8 / 242.2 | 141.2 / 248.6 | 152.7 / 260.8 | 176.9 / 282.3 | 230.5 / 319.2 | 354.6 / 385.8 |
| 0.282 | 190.4 / 318.1 | 193.2 / 321.2 | 199.1 / 327.5 | 211.2 / 339.6 | 235.9 / 361.1 | 289.3 / 397.9 | 413.1 / 464.6 |
| 0.493 | 242.9 / 422.4 | 246.1 / 425.4 | 252.7 / 431.9 | 265.9 / 444.1 | 291.7 / 465.7 | 345.7 / 502.5 | 469.6 / 569.2 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.006637 pF: rise 21.78 fJ, fall 29.37 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.004764 | 0.004159 | 0.004764 (when !A) |
| ss | 0.01073 | 0.02293 | 0.02293 (when A) |
