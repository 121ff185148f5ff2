# clkbuf_4

`sky130_belt_sc_16t__clkbuf_4`: X = (A). Spec (`cells/belt.prs`): `A<5> -> n1- ; ~A<15> -> n1+ ; n1<20> -> X-{2} ; ~n1<56> -> X+{2}`

![layout of clkbuf_4](clkbuf_4.png)

Area 15.01 um2 (2.76 x 5.44 um, 6 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 2.28 / 2.28 | 2.22 / 2.22 |
| X | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | clkbuf_4 | 102.3 | 100.2 | 104.3 | 32.0 | 31.7 | 36.8 | 2.28 | 101.7 |
| tt | hd:clkbuf_4 | 134.2 | 125.1 | 143.3 | 40.6 | 37.5 | 38.7 | 2.31 | - |
| ss | clkbuf_4 | 163.7 | 179.0 | 148.3 | 50.0 | 44.6 | 29.0 | 2.22 | 161.3 |
| ss | hd:clkbuf_4 | 213.2 | 205.4 | 221.1 | 59.8 | 56.2 | 30.5 | 2.27 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 4.20 / 1.50 um = **2.80** (devices on X in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 104.3 / 100.2 = **1.04** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 40 fF): tpLH / tpHL 166.4 / 182.0 ps, skew |tpLH - tpHL| / tp = 8.9%; rise / fall 86.4 / 83.8 ps, |rise - fall| / mean = 3.0%.
- Balance target (clock cell, reports/sizing.md): both <= 10%: **met**.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001362 | 0.003708 | 0.0101 | 0.0275 | 0.07491 | 0.204 |
|---|---|---|---|---|---|---|---|
| 0.01 | 71.4 / 76.3 | 74.1 / 79.2 | 80.2 / 85.7 | 92.6 / 99.6 | 118.4 / 128.6 | 181.0 / 195.9 | 348.4 / 372.4 |
| 0.053 | 85.9 / 92.7 | 88.6 / 95.5 | 94.7 / 102.1 | 107.0 / 115.9 | 132.9 / 144.9 | 195.4 / 212.3 | 363.0 / 389.1 |
| 0.122 | 110.4 / 120.3 | 113.2 / 123.1 | 119.2 / 129.5 | 131.5 / 143.2 | 157.3 / 172.2 | 219.9 / 239.6 | 387.9 / 416.4 |
| 0.282 | 150.0 / 170.0 | 153.5 / 173.3 | 161.2 / 180.9 | 176.0 / 196.3 | 203.7 / 226.9 | 266.5 / 295.0 | 434.4 / 471.9 |
| 0.493 | 181.7 / 212.8 | 185.7 / 216.7 | 194.8 / 225.7 | 212.4 / 243.6 | 243.5 / 277.0 | 307.5 / 347.1 | 475.1 / 524.3 |

**ss**

| slew \ load | 0.0005 | 0.001362 | 0.003708 | 0.0101 | 0.0275 | 0.07491 | 0.204 |
|---|---|---|---|---|---|---|---|
| 0.01 | 127.1 / 105.9 | 131.5 / 109.8 | 141.2 / 118.9 | 160.9 / 138.7 | 199.2 / 181.1 | 282.9 / 282.0 | 497.9 / 549.2 |
| 0.053 | 145.3 / 123.2 | 149.7 / 127.1 | 159.4 / 136.2 | 179.1 / 155.9 | 217.5 / 198.3 | 301.2 / 299.4 | 516.6 / 566.5 |
| 0.122 | 176.6 / 151.7 | 180.9 / 155.6 | 190.7 / 164.6 | 210.4 / 184.3 | 248.6 / 226.6 | 332.3 / 327.6 | 547.7 / 595.0 |
| 0.282 | 251.2 / 211.7 | 255.6 / 215.8 | 265.4 / 225.4 | 285.0 / 245.7 | 323.2 / 288.4 | 406.9 / 389.6 | 622.1 / 657.0 |
| 0.493 | 336.0 / 264.9 | 341.2 / 269.8 | 352.9 / 280.8 | 375.1 / 303.4 | 415.7 / 349.0 | 500.1 / 451.8 | 715.4 / 719.4 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.0101 pF: rise 19.74 fJ, fall 23.78 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 1.37 | 0.5249 | 1.37 (when !A) |
| ss | 6.389 | 2.84 | 6.389 (when !A) |
