# clkbuf_24

`sky130_belt_sc_18t__clkbuf_24`: X = (A). Spec (`cells/belt_18t.prs`): `A<28> -> n1-{3} ; ~A<85> -> n1+{3} ; n1<114> -> X-{9} ; ~n1<341> -> X+{9}`

![layout of clkbuf_24](clkbuf_24.png)

Area 39.41 um2 (6.44 x 6.12 um, 14 sites of belt_18t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 11.46 / 11.46 | 11.27 / 11.30 |
| X | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | clkbuf_24 | 101.3 | 103.1 | 99.6 | 31.3 | 29.3 | 199.0 | 11.46 | 100.1 |
| tt | hd:clkbuf_16 | 126.7 | 117.8 | 135.6 | 38.6 | 36.0 | 145.1 | 8.17 | - |
| ss | clkbuf_24 | 147.1 | 153.1 | 141.1 | 43.9 | 41.3 | 157.9 | 11.30 | 144.6 |
| ss | hd:clkbuf_16 | 200.7 | 193.0 | 208.4 | 56.9 | 53.8 | 114.5 | 8.00 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 25.56 / 8.55 um = **2.99** (devices on X in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 99.6 / 103.1 = **0.97** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 1200 fF): tpLH / tpHL 379.8 / 407.7 ps, skew |tpLH - tpHL| / tp = 7.1%; rise / fall 384.1 / 373.4 ps, |rise - fall| / mean = 2.8%.
- Balance target (clock cell, reports/sizing.md): both <= 10%: **met**.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001837 | 0.00675 | 0.0248 | 0.09112 | 0.3348 | 1.23 |
|---|---|---|---|---|---|---|---|
| 0.01 | 74.6 / 74.1 | 75.5 / 74.9 | 78.2 / 77.6 | 86.3 / 85.8 | 106.8 / 107.7 | 162.6 / 169.2 | 354.0 / 379.0 |
| 0.053 | 89.8 / 90.9 | 90.6 / 91.6 | 93.4 / 94.3 | 101.5 / 102.5 | 121.9 / 124.4 | 177.7 / 185.8 | 369.2 / 396.1 |
| 0.122 | 115.6 / 118.6 | 116.5 / 119.4 | 119.2 / 122.1 | 127.3 / 130.1 | 147.6 / 151.9 | 203.3 / 213.4 | 394.8 / 423.7 |
| 0.282 | 161.0 / 168.5 | 162.0 / 169.4 | 165.4 / 172.7 | 175.3 / 182.2 | 198.5 / 206.1 | 255.6 / 268.9 | 446.9 / 479.2 |
| 0.493 | 198.9 / 211.1 | 200.1 / 212.2 | 204.0 / 216.1 | 215.7 / 227.5 | 243.1 / 254.9 | 303.5 / 320.7 | 495.1 / 531.4 |

**ss**

| slew \ load | 0.0005 | 0.001837 | 0.00675 | 0.0248 | 0.09112 | 0.3348 | 1.23 |
|---|---|---|---|---|---|---|---|
| 0.01 | 109.8 / 102.5 | 111.0 / 103.6 | 114.9 / 107.3 | 126.3 / 118.6 | 155.1 / 150.0 | 229.5 / 241.0 | 475.2 / 556.7 |
| 0.053 | 126.5 / 120.1 | 127.6 / 121.1 | 131.5 / 124.8 | 143.0 / 136.1 | 171.8 / 167.5 | 246.2 / 258.5 | 491.8 / 574.4 |
| 0.122 | 155.1 / 149.0 | 156.2 / 150.1 | 160.1 / 153.8 | 171.6 / 165.0 | 200.2 / 196.1 | 274.6 / 287.2 | 520.7 / 603.2 |
| 0.282 | 220.1 / 210.4 | 221.4 / 211.5 | 225.6 / 215.5 | 237.7 / 227.3 | 266.9 / 259.3 | 341.6 / 350.5 | 587.9 / 666.9 |
| 0.493 | 284.9 / 266.6 | 286.4 / 267.9 | 291.5 / 272.5 | 306.1 / 286.2 | 339.8 / 321.1 | 417.5 / 414.9 | 663.8 / 731.3 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.0248 pF: rise 113.33 fJ, fall 130.07 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 7.413 | 2.071 | 7.413 (when !A) |
| ss | 32.99 | 9.673 | 32.99 (when !A) |
