# clkbuf_16

`sky130_belt_sc_16t__clkbuf_16`: X = (A). Spec (`cells/belt.prs`): `A<22> -> n1-{2} ; ~A<54> -> n1+{2} ; n1<81> -> X-{8} ; ~n1<222> -> X+{8}`

![layout of clkbuf_16](clkbuf_16.png)

Area 32.53 um2 (5.98 x 5.44 um, 13 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 7.89 / 7.88 | 7.78 / 7.76 |
| X | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | clkbuf_16 | 97.7 | 92.8 | 102.7 | 29.5 | 29.9 | 134.7 | 7.89 | 96.5 |
| tt | hd:clkbuf_16 | 126.7 | 117.8 | 135.6 | 38.6 | 36.0 | 145.1 | 8.17 | - |
| ss | clkbuf_16 | 141.1 | 136.9 | 145.4 | 40.9 | 41.9 | 106.7 | 7.77 | 138.6 |
| ss | hd:clkbuf_16 | 200.7 | 193.0 | 208.4 | 56.9 | 53.8 | 114.5 | 8.00 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 16.64 / 6.08 um = **2.74** (devices on X in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 102.7 / 92.8 = **1.11** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 800 fF): tpLH / tpHL 373.7 / 399.7 ps, skew |tpLH - tpHL| / tp = 6.7%; rise / fall 393.6 / 360.0 ps, |rise - fall| / mean = 8.9%.
- Balance target (clock cell, reports/sizing.md): both <= 10%: **met**.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001714 | 0.005877 | 0.02015 | 0.06908 | 0.2368 | 0.812 |
|---|---|---|---|---|---|---|---|
| 0.01 | 65.7 / 76.4 | 66.7 / 77.5 | 69.9 / 80.9 | 78.3 / 90.2 | 99.0 / 113.4 | 156.1 / 174.3 | 344.7 / 368.3 |
| 0.053 | 81.1 / 92.9 | 82.2 / 94.0 | 85.3 / 97.4 | 93.7 / 106.7 | 114.4 / 129.9 | 171.6 / 190.8 | 360.2 / 385.2 |
| 0.122 | 106.8 / 120.8 | 107.9 / 121.8 | 111.1 / 125.2 | 119.5 / 134.5 | 140.1 / 157.5 | 197.2 / 218.4 | 386.2 / 412.7 |
| 0.282 | 147.8 / 172.0 | 149.1 / 173.4 | 153.2 / 177.4 | 163.9 / 188.1 | 187.3 / 213.2 | 245.4 / 275.3 | 434.3 / 469.8 |
| 0.493 | 181.3 / 216.7 | 182.8 / 218.2 | 187.6 / 222.9 | 200.3 / 235.7 | 227.7 / 264.3 | 288.0 / 329.3 | 476.8 / 524.2 |

**ss**

| slew \ load | 0.0005 | 0.001714 | 0.005877 | 0.02015 | 0.06908 | 0.2368 | 0.812 |
|---|---|---|---|---|---|---|---|
| 0.01 | 95.9 / 105.7 | 97.3 / 107.2 | 101.7 / 111.8 | 113.6 / 124.8 | 142.2 / 158.2 | 217.0 / 248.7 | 459.1 / 542.1 |
| 0.053 | 112.9 / 123.0 | 114.4 / 124.5 | 118.8 / 129.1 | 130.6 / 142.2 | 159.3 / 175.4 | 234.2 / 266.1 | 475.9 / 559.5 |
| 0.122 | 142.0 / 151.9 | 143.4 / 153.4 | 147.8 / 158.0 | 159.6 / 170.9 | 188.0 / 204.0 | 262.9 / 294.6 | 504.8 / 588.2 |
| 0.282 | 204.1 / 214.2 | 205.7 / 215.8 | 210.8 / 220.7 | 223.8 / 234.3 | 253.3 / 267.9 | 328.4 / 358.8 | 570.7 / 652.5 |
| 0.493 | 263.5 / 272.2 | 265.5 / 274.1 | 271.6 / 279.8 | 287.3 / 295.3 | 321.0 / 332.1 | 398.7 / 425.3 | 640.8 / 719.2 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.02015 pF: rise 75.07 fJ, fall 88.12 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 5.45 | 1.345 | 5.45 (when !A) |
| ss | 25.47 | 6.343 | 25.47 (when !A) |
