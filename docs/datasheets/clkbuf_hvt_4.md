# clkbuf_hvt_4

`sky130_belt_sc_16t__clkbuf_hvt_4`: X = (A). Spec (`cells/belt.prs`): `A<5> -> n1- ; ~A<16,hvt> -> n1+ ; n1<16> -> X-{2} ; ~n1<52,hvt> -> X+{2}`

![layout of clkbuf_hvt_4](clkbuf_hvt_4.png)

Area 15.01 um2 (2.76 x 5.44 um, 6 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 2.27 / 2.27 | 2.20 / 2.20 |
| X | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | clkbuf_hvt_4 | 114.8 | 107.1 | 122.6 | 36.0 | 36.2 | 34.7 | 2.27 | 113.5 |
| tt | hd:clkbuf_4 | 134.2 | 125.1 | 143.3 | 40.6 | 37.5 | 38.7 | 2.31 | - |
| ss | clkbuf_hvt_4 | 188.5 | 194.4 | 182.6 | 54.9 | 52.3 | 27.2 | 2.20 | 184.1 |
| ss | hd:clkbuf_4 | 213.2 | 205.4 | 221.1 | 59.8 | 56.2 | 30.5 | 2.27 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 3.90 / 1.20 um = **3.25** (devices on X in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 122.6 / 107.1 = **1.14** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 40 fF): tpLH / tpHL 186.6 / 214.3 ps, skew |tpLH - tpHL| / tp = 13.8%; rise / fall 116.1 / 105.5 ps, |rise - fall| / mean = 9.6%.
- Balance target (clock cell, reports/sizing.md): both <= 10%: **NOT met**.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001178 | 0.002773 | 0.006531 | 0.01538 | 0.03622 | 0.0853 |
|---|---|---|---|---|---|---|---|
| 0.01 | 72.6 / 87.8 | 75.0 / 90.4 | 79.8 / 95.8 | 89.4 / 106.3 | 108.3 / 126.5 | 148.3 / 166.6 | 240.0 / 254.5 |
| 0.053 | 87.1 / 107.0 | 89.5 / 109.6 | 94.4 / 115.0 | 103.9 / 125.5 | 122.8 / 145.6 | 162.8 / 185.7 | 254.7 / 273.7 |
| 0.122 | 111.6 / 139.1 | 113.9 / 141.7 | 118.8 / 147.0 | 128.3 / 157.5 | 147.1 / 177.5 | 187.1 / 217.6 | 279.1 / 305.7 |
| 0.282 | 150.6 / 208.4 | 153.7 / 211.3 | 159.6 / 217.1 | 170.6 / 228.1 | 190.6 / 248.7 | 231.0 / 288.9 | 322.8 / 377.1 |
| 0.493 | 180.0 / 279.2 | 183.8 / 282.7 | 191.0 / 289.6 | 203.9 / 302.2 | 226.0 / 324.5 | 267.5 / 366.3 | 359.4 / 455.0 |

**ss**

| slew \ load | 0.0005 | 0.001178 | 0.002773 | 0.006531 | 0.01538 | 0.03622 | 0.0853 |
|---|---|---|---|---|---|---|---|
| 0.01 | 133.3 / 126.2 | 137.2 / 129.9 | 145.2 / 137.6 | 160.5 / 153.0 | 189.1 / 182.9 | 245.7 / 243.3 | 370.1 / 377.3 |
| 0.053 | 151.9 / 147.1 | 155.8 / 150.8 | 163.7 / 158.6 | 179.0 / 174.0 | 207.7 / 203.8 | 264.3 / 264.2 | 388.8 / 398.2 |
| 0.122 | 183.4 / 181.4 | 187.2 / 185.1 | 195.2 / 192.8 | 210.4 / 208.2 | 238.9 / 237.8 | 295.5 / 298.2 | 419.9 / 432.3 |
| 0.282 | 257.8 / 260.9 | 261.7 / 264.6 | 269.7 / 272.3 | 284.9 / 287.5 | 313.5 / 317.1 | 370.0 / 377.4 | 494.6 / 511.7 |
| 0.493 | 343.5 / 353.2 | 348.1 / 357.3 | 357.1 / 365.8 | 373.9 / 382.1 | 404.0 / 412.9 | 461.2 / 473.7 | 585.8 / 608.1 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.006531 pF: rise 17.08 fJ, fall 21.81 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.004616 | 0.002952 | 0.004616 (when !A) |
| ss | 0.006018 | 0.01487 | 0.01487 (when A) |
