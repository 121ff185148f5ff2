# clkbuf_8

`sky130_belt_sc_18t__clkbuf_8`: X = (A). Spec (`cells/belt_18t.prs`): `A<11> -> n1- ; ~A<27> -> n1+ ; n1<45> -> X-{4} ; ~n1<125> -> X+{4}`

![layout of clkbuf_8](clkbuf_8.png)

Area 22.52 um2 (3.68 x 6.12 um, 8 sites of belt_18t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 4.00 / 4.00 | 3.93 / 3.94 |
| X | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | clkbuf_8 | 104.5 | 99.0 | 110.0 | 29.9 | 30.4 | 72.9 | 4.00 | 104.1 |
| tt | hd:clkbuf_8 | 127.7 | 118.9 | 136.5 | 39.0 | 36.2 | 73.6 | 4.25 | - |
| ss | clkbuf_8 | 151.0 | 146.6 | 155.5 | 41.9 | 42.2 | 57.8 | 3.94 | 149.6 |
| ss | hd:clkbuf_8 | 202.2 | 194.6 | 209.9 | 57.6 | 54.2 | 58.1 | 4.16 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 9.38 / 3.38 um = **2.78** (devices on X in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 110.0 / 99.0 = **1.11** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 400 fF): tpLH / tpHL 353.2 / 381.0 ps, skew |tpLH - tpHL| / tp = 7.6%; rise / fall 349.8 / 320.7 ps, |rise - fall| / mean = 8.7%.
- Balance target (clock cell, reports/sizing.md): both <= 10%: **met**.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001557 | 0.004849 | 0.0151 | 0.04702 | 0.1464 | 0.456 |
|---|---|---|---|---|---|---|---|
| 0.01 | 72.5 / 84.5 | 74.1 / 86.3 | 78.6 / 91.1 | 89.2 / 102.8 | 112.7 / 129.2 | 172.7 / 193.3 | 353.0 / 379.1 |
| 0.053 | 88.0 / 101.1 | 89.6 / 102.8 | 94.1 / 107.6 | 104.7 / 119.3 | 128.2 / 145.7 | 188.2 / 209.9 | 368.6 / 396.0 |
| 0.122 | 114.0 / 128.9 | 115.7 / 130.6 | 120.1 / 135.4 | 130.6 / 147.0 | 154.0 / 173.3 | 214.0 / 237.5 | 394.3 / 423.5 |
| 0.282 | 158.6 / 183.7 | 160.6 / 185.7 | 166.2 / 191.2 | 179.0 / 204.2 | 204.8 / 232.1 | 265.4 / 296.9 | 445.6 / 483.1 |
| 0.493 | 195.5 / 232.2 | 197.8 / 234.6 | 204.3 / 241.0 | 219.6 / 256.4 | 249.4 / 287.7 | 312.2 / 355.5 | 492.3 / 541.9 |

**ss**

| slew \ load | 0.0005 | 0.001557 | 0.004849 | 0.0151 | 0.04702 | 0.1464 | 0.456 |
|---|---|---|---|---|---|---|---|
| 0.01 | 106.1 / 117.2 | 108.5 / 119.6 | 114.8 / 126.1 | 129.7 / 142.5 | 162.3 / 180.5 | 241.1 / 275.5 | 472.2 / 555.5 |
| 0.053 | 123.4 / 134.6 | 125.7 / 137.0 | 132.0 / 143.5 | 146.9 / 159.9 | 179.5 / 197.8 | 258.4 / 292.9 | 489.3 / 573.1 |
| 0.122 | 152.4 / 163.4 | 154.7 / 165.8 | 161.0 / 172.3 | 175.8 / 188.6 | 208.3 / 226.4 | 287.2 / 321.5 | 518.5 / 601.7 |
| 0.282 | 217.0 / 228.2 | 219.6 / 230.7 | 226.4 / 237.4 | 242.1 / 254.0 | 275.0 / 291.9 | 354.0 / 387.1 | 585.6 / 667.7 |
| 0.493 | 280.7 / 291.2 | 283.8 / 294.1 | 292.1 / 301.9 | 310.8 / 320.6 | 347.8 / 361.6 | 428.9 / 458.6 | 660.1 / 739.2 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.0151 pF: rise 43.96 fJ, fall 48.82 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 2.919 | 0.6724 | 2.919 (when !A) |
| ss | 13.37 | 3.175 | 13.37 (when !A) |
