# clkbuf_20

`sky130_belt_sc_18t__clkbuf_20`: X = (A). Spec (`cells/belt_18t.prs`): `A<24> -> n1-{2} ; ~A<72> -> n1+{2} ; n1<95> -> X-{8} ; ~n1<285> -> X+{8}`

![layout of clkbuf_20](clkbuf_20.png)

Area 36.6 um2 (5.98 x 6.12 um, 13 sites of belt_18t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 9.66 / 9.66 | 9.50 / 9.53 |
| X | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | clkbuf_20 | 98.1 | 98.2 | 98.1 | 29.9 | 29.0 | 165.1 | 9.66 | 96.9 |
| tt | hd:clkbuf_16 | 126.7 | 117.8 | 135.6 | 38.6 | 36.0 | 145.1 | 8.17 | - |
| ss | clkbuf_20 | 141.9 | 144.8 | 138.9 | 41.7 | 40.8 | 130.7 | 9.53 | 139.3 |
| ss | hd:clkbuf_16 | 200.7 | 193.0 | 208.4 | 56.9 | 53.8 | 114.5 | 8.00 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 21.36 / 7.12 um = **3.00** (devices on X in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 98.1 / 98.2 = **1.00** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 1000 fF): tpLH / tpHL 373.5 / 407.4 ps, skew |tpLH - tpHL| / tp = 8.7%; rise / fall 382.7 / 375.9 ps, |rise - fall| / mean = 1.8%.
- Balance target (clock cell, reports/sizing.md): both <= 10%: **met**.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001784 | 0.006362 | 0.02269 | 0.08095 | 0.2888 | 1.03 |
|---|---|---|---|---|---|---|---|
| 0.01 | 70.5 / 72.4 | 71.4 / 73.4 | 74.4 / 76.3 | 82.8 / 85.1 | 103.3 / 107.7 | 159.3 / 170.4 | 348.8 / 380.1 |
| 0.053 | 85.7 / 89.2 | 86.6 / 90.1 | 89.6 / 93.1 | 98.0 / 101.8 | 118.5 / 124.4 | 174.5 / 187.1 | 364.1 / 397.2 |
| 0.122 | 111.6 / 117.0 | 112.5 / 118.0 | 115.5 / 120.9 | 123.8 / 129.6 | 144.2 / 152.0 | 200.2 / 214.8 | 389.6 / 424.9 |
| 0.282 | 155.2 / 166.6 | 156.4 / 167.7 | 160.2 / 171.4 | 170.6 / 181.6 | 194.0 / 206.2 | 251.1 / 270.1 | 440.7 / 480.3 |
| 0.493 | 191.5 / 209.2 | 192.9 / 210.5 | 197.2 / 214.8 | 209.6 / 226.9 | 237.2 / 255.1 | 297.3 / 321.8 | 486.7 / 532.3 |

**ss**

| slew \ load | 0.0005 | 0.001784 | 0.006362 | 0.02269 | 0.08095 | 0.2888 | 1.03 |
|---|---|---|---|---|---|---|---|
| 0.01 | 102.9 / 100.1 | 104.2 / 101.3 | 108.4 / 105.4 | 120.1 / 117.6 | 148.7 / 150.2 | 222.8 / 243.2 | 466.0 / 559.1 |
| 0.053 | 119.7 / 117.7 | 121.0 / 118.9 | 125.1 / 123.0 | 136.9 / 135.1 | 165.5 / 167.7 | 239.6 / 260.8 | 482.7 / 576.9 |
| 0.122 | 148.5 / 146.8 | 149.8 / 148.0 | 154.0 / 152.1 | 165.7 / 164.1 | 194.1 / 196.4 | 268.2 / 289.6 | 511.7 / 605.8 |
| 0.282 | 212.5 / 208.0 | 214.0 / 209.4 | 218.6 / 213.8 | 231.2 / 226.5 | 260.5 / 259.6 | 334.9 / 352.9 | 578.4 / 669.5 |
| 0.493 | 275.1 / 264.1 | 276.9 / 265.7 | 282.4 / 270.8 | 297.8 / 285.4 | 331.6 / 321.4 | 408.9 / 417.2 | 652.0 / 733.7 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.02269 pF: rise 92.28 fJ, fall 107.29 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 6.329 | 1.596 | 6.329 (when !A) |
| ss | 28.4 | 7.177 | 28.4 (when !A) |
