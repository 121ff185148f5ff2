# clkbuf_32

`sky130_belt_sc_18t__clkbuf_32`: X = (A). Spec (`cells/belt_18t.prs`): `A<38> -> n1-{3} ; ~A<114> -> n1+{3} ; n1<151> -> X-{12} ; ~n1<455> -> X+{12}`

![layout of clkbuf_32](clkbuf_32.png)

Area 47.86 um2 (7.82 x 6.12 um, 17 sites of belt_18t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 15.13 / 15.12 | 14.87 / 14.91 |
| X | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | clkbuf_32 | 98.5 | 98.5 | 98.5 | 29.6 | 29.0 | 262.0 | 15.12 | 97.3 |
| tt | hd:clkbuf_16 | 126.7 | 117.8 | 135.6 | 38.6 | 36.0 | 145.1 | 8.17 | - |
| ss | clkbuf_32 | 142.4 | 145.3 | 139.6 | 41.5 | 40.7 | 207.7 | 14.92 | 139.9 |
| ss | hd:clkbuf_16 | 200.7 | 193.0 | 208.4 | 56.9 | 53.8 | 114.5 | 8.00 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 34.14 / 11.34 um = **3.01** (devices on X in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 98.5 / 98.5 = **1.00** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 1600 fF): tpLH / tpHL 374.6 / 408.4 ps, skew |tpLH - tpHL| / tp = 8.6%; rise / fall 382.9 / 375.2 ps, |rise - fall| / mean = 2.0%.
- Balance target (clock cell, reports/sizing.md): both <= 10%: **met**.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001927 | 0.007429 | 0.02864 | 0.1104 | 0.4255 | 1.64 |
|---|---|---|---|---|---|---|---|
| 0.01 | 70.9 / 73.1 | 71.6 / 73.7 | 73.9 / 76.1 | 81.2 / 83.6 | 100.3 / 104.5 | 154.2 / 164.9 | 348.5 / 379.7 |
| 0.053 | 86.2 / 89.9 | 86.8 / 90.5 | 89.2 / 92.8 | 96.5 / 100.3 | 115.5 / 121.2 | 169.5 / 181.6 | 363.9 / 396.8 |
| 0.122 | 112.1 / 117.8 | 112.8 / 118.4 | 115.1 / 120.7 | 122.4 / 128.1 | 141.3 / 148.9 | 195.2 / 209.3 | 389.4 / 424.5 |
| 0.282 | 156.1 / 167.8 | 157.0 / 168.6 | 159.9 / 171.4 | 169.0 / 180.3 | 191.2 / 203.2 | 246.5 / 265.1 | 440.9 / 480.4 |
| 0.493 | 192.8 / 210.8 | 193.8 / 211.8 | 197.2 / 215.1 | 207.9 / 225.7 | 234.2 / 252.3 | 293.1 / 317.3 | 487.4 / 533.0 |

**ss**

| slew \ load | 0.0005 | 0.001927 | 0.007429 | 0.02864 | 0.1104 | 0.4255 | 1.64 |
|---|---|---|---|---|---|---|---|
| 0.01 | 103.6 / 101.1 | 104.5 / 102.0 | 107.8 / 105.2 | 118.0 / 115.6 | 144.7 / 145.5 | 216.4 / 234.8 | 465.9 / 557.9 |
| 0.053 | 120.4 / 118.7 | 121.3 / 119.6 | 124.6 / 122.8 | 134.8 / 133.1 | 161.6 / 163.1 | 233.3 / 252.4 | 482.8 / 575.6 |
| 0.122 | 149.2 / 147.8 | 150.2 / 148.7 | 153.5 / 151.8 | 163.7 / 162.2 | 190.2 / 191.8 | 261.9 / 281.2 | 511.8 / 604.6 |
| 0.282 | 213.6 / 209.5 | 214.6 / 210.4 | 218.2 / 213.9 | 229.3 / 224.8 | 256.8 / 255.3 | 328.8 / 344.9 | 578.7 / 668.7 |
| 0.493 | 276.6 / 266.3 | 277.9 / 267.4 | 282.3 / 271.4 | 295.7 / 284.0 | 327.9 / 317.6 | 403.3 / 409.9 | 652.9 / 733.7 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.02864 pF: rise 149.43 fJ, fall 169.66 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 9.896 | 2.481 | 9.896 (when !A) |
| ss | 44.02 | 11.07 | 44.02 (when !A) |
