# clkbuf_4

`sky130_belt_sc_18t__clkbuf_4`: X = (A). Spec (`cells/belt_18t.prs`): `A<5> -> n1- ; ~A<15> -> n1+ ; n1<20> -> X-{2} ; ~n1<56> -> X+{2}`

![layout of clkbuf_4](clkbuf_4.png)

Area 16.89 um2 (2.76 x 6.12 um, 6 sites of belt_18t).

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
| tt | clkbuf_4 | 102.1 | 100.1 | 104.2 | 31.9 | 31.7 | 36.7 | 2.28 | 101.6 |
| tt | hd:clkbuf_4 | 134.2 | 125.1 | 143.3 | 40.6 | 37.5 | 38.7 | 2.31 | - |
| ss | clkbuf_4 | 163.4 | 178.7 | 148.1 | 49.9 | 44.6 | 29.0 | 2.22 | 161.1 |
| ss | hd:clkbuf_4 | 213.2 | 205.4 | 221.1 | 59.8 | 56.2 | 30.5 | 2.27 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 4.20 / 1.50 um = **2.80** (devices on X in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 104.2 / 100.1 = **1.04** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 40 fF): tpLH / tpHL 166.3 / 181.8 ps, skew |tpLH - tpHL| / tp = 8.9%; rise / fall 86.3 / 83.8 ps, |rise - fall| / mean = 3.0%.
- Balance target (clock cell, reports/sizing.md): both <= 10%: **met**.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001362 | 0.003708 | 0.0101 | 0.0275 | 0.07491 | 0.204 |
|---|---|---|---|---|---|---|---|
| 0.01 | 71.3 / 76.3 | 74.0 / 79.1 | 80.1 / 85.6 | 92.5 / 99.5 | 118.3 / 128.5 | 180.8 / 195.8 | 348.7 / 372.3 |
| 0.053 | 85.8 / 92.7 | 88.5 / 95.5 | 94.6 / 102.0 | 106.9 / 115.8 | 132.8 / 144.8 | 195.4 / 212.1 | 363.3 / 389.0 |
| 0.122 | 110.3 / 120.2 | 113.0 / 123.0 | 119.1 / 129.4 | 131.4 / 143.1 | 157.2 / 172.1 | 219.7 / 239.5 | 387.4 / 416.4 |
| 0.282 | 149.8 / 169.8 | 153.3 / 173.2 | 161.0 / 180.8 | 175.8 / 196.1 | 203.5 / 226.7 | 266.4 / 294.8 | 434.3 / 471.7 |
| 0.493 | 181.5 / 212.6 | 185.5 / 216.5 | 194.5 / 225.5 | 212.2 / 243.4 | 243.3 / 276.8 | 307.3 / 346.9 | 474.8 / 523.9 |

**ss**

| slew \ load | 0.0005 | 0.001362 | 0.003708 | 0.0101 | 0.0275 | 0.07491 | 0.204 |
|---|---|---|---|---|---|---|---|
| 0.01 | 126.9 / 105.8 | 131.3 / 109.6 | 141.1 / 118.7 | 160.7 / 138.5 | 199.0 / 181.0 | 282.7 / 281.8 | 497.9 / 549.0 |
| 0.053 | 145.1 / 123.1 | 149.5 / 127.0 | 159.3 / 136.1 | 178.9 / 155.8 | 217.3 / 198.3 | 301.0 / 299.1 | 516.4 / 566.4 |
| 0.122 | 176.4 / 151.6 | 180.8 / 155.5 | 190.5 / 164.5 | 210.2 / 184.1 | 248.4 / 226.4 | 332.1 / 327.4 | 547.2 / 594.8 |
| 0.282 | 251.0 / 211.5 | 255.4 / 215.6 | 265.2 / 225.2 | 284.8 / 245.5 | 323.0 / 288.3 | 406.7 / 389.4 | 622.0 / 657.1 |
| 0.493 | 335.7 / 264.8 | 341.0 / 269.5 | 352.6 / 280.6 | 374.9 / 303.2 | 415.5 / 348.8 | 499.8 / 451.5 | 714.9 / 718.9 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.0101 pF: rise 19.71 fJ, fall 23.73 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 1.37 | 0.5249 | 1.37 (when !A) |
| ss | 6.389 | 2.84 | 6.389 (when !A) |
