# clkbuf_8

`sky130_belt_sc_16t__clkbuf_8`: X = (A). Spec (`cells/belt.prs`): `A<11> -> n1- ; ~A<27> -> n1+ ; n1<40> -> X-{4} ; ~n1<111> -> X+{4}`

![layout of clkbuf_8](clkbuf_8.png)

Area 20.02 um2 (3.68 x 5.44 um, 8 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 4.00 / 4.00 | 3.95 / 3.94 |
| X | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | clkbuf_8 | 100.9 | 95.7 | 106.2 | 30.0 | 30.9 | 68.8 | 4.01 | 100.2 |
| tt | hd:clkbuf_8 | 127.7 | 118.9 | 136.5 | 39.0 | 36.2 | 73.6 | 4.25 | - |
| ss | clkbuf_8 | 146.2 | 141.6 | 150.7 | 41.9 | 43.2 | 54.6 | 3.95 | 144.4 |
| ss | hd:clkbuf_8 | 202.2 | 194.6 | 209.9 | 57.6 | 54.2 | 58.1 | 4.16 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 8.32 / 3.00 um = **2.77** (devices on X in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 106.2 / 95.7 = **1.11** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 400 fF): tpLH / tpHL 376.5 / 407.2 ps, skew |tpLH - tpHL| / tp = 7.8%; rise / fall 393.5 / 365.4 ps, |rise - fall| / mean = 7.4%.
- Balance target (clock cell, reports/sizing.md): both <= 10%: **met**.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001527 | 0.004665 | 0.01425 | 0.04352 | 0.1329 | 0.406 |
|---|---|---|---|---|---|---|---|
| 0.01 | 68.2 / 79.2 | 69.9 / 81.1 | 74.4 / 86.0 | 84.8 / 97.8 | 108.2 / 124.2 | 168.5 / 189.0 | 347.4 / 375.8 |
| 0.053 | 83.6 / 95.8 | 85.4 / 97.6 | 89.8 / 102.5 | 100.2 / 114.2 | 123.7 / 140.7 | 184.0 / 205.5 | 362.9 / 392.7 |
| 0.122 | 109.5 / 123.6 | 111.2 / 125.4 | 115.7 / 130.3 | 126.1 / 141.9 | 149.4 / 168.3 | 209.7 / 233.1 | 389.1 / 420.2 |
| 0.282 | 151.7 / 176.0 | 153.8 / 178.2 | 159.6 / 183.9 | 172.4 / 197.1 | 198.0 / 225.2 | 258.9 / 290.8 | 438.3 / 478.2 |
| 0.493 | 186.2 / 221.9 | 188.7 / 224.4 | 195.5 / 231.1 | 210.8 / 246.7 | 240.2 / 278.1 | 302.9 / 346.3 | 482.0 / 534.0 |

**ss**

| slew \ load | 0.0005 | 0.001527 | 0.004665 | 0.01425 | 0.04352 | 0.1329 | 0.406 |
|---|---|---|---|---|---|---|---|
| 0.01 | 99.9 / 110.0 | 102.3 / 112.5 | 108.6 / 119.3 | 123.3 / 135.8 | 155.5 / 174.2 | 234.2 / 270.9 | 464.0 / 553.6 |
| 0.053 | 117.0 / 127.4 | 119.4 / 129.9 | 125.7 / 136.6 | 140.4 / 153.2 | 172.7 / 191.4 | 251.4 / 288.2 | 480.8 / 571.0 |
| 0.122 | 146.0 / 156.3 | 148.4 / 158.8 | 154.7 / 165.5 | 169.3 / 181.9 | 201.4 / 220.0 | 280.2 / 316.8 | 509.6 / 599.8 |
| 0.282 | 209.2 / 219.5 | 211.8 / 222.1 | 218.9 / 229.2 | 234.5 / 246.1 | 267.3 / 284.5 | 346.2 / 381.4 | 576.2 / 664.4 |
| 0.493 | 270.0 / 279.2 | 273.3 / 282.2 | 281.9 / 290.4 | 300.6 / 309.5 | 337.3 / 350.9 | 418.1 / 449.8 | 647.9 / 733.0 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.01425 pF: rise 39.17 fJ, fall 45.08 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 2.725 | 0.6723 | 2.725 (when !A) |
| ss | 12.74 | 3.175 | 12.74 (when !A) |
