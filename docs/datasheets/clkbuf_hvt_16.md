# clkbuf_hvt_16

`sky130_belt_sc_16t__clkbuf_hvt_16`: X = (A). Spec (`cells/belt.prs`): `A<15> -> n1-{3} ; ~A<63,hvt> -> n1+{3} ; n1<59> -> X-{8} ; ~n1<206,hvt> -> X+{8}`

![layout of clkbuf_hvt_16](clkbuf_hvt_16.png)

Area 32.53 um2 (5.98 x 5.44 um, 13 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 7.73 / 7.72 | 7.49 / 7.49 |
| X | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | clkbuf_hvt_16 | 115.3 | 115.4 | 115.2 | 34.9 | 34.2 | 123.6 | 7.72 | 114.0 |
| tt | hd:clkbuf_16 | 126.7 | 117.8 | 135.6 | 38.6 | 36.0 | 145.1 | 8.17 | - |
| ss | clkbuf_hvt_16 | 191.0 | 211.4 | 170.5 | 55.2 | 49.6 | 96.8 | 7.49 | 186.7 |
| ss | hd:clkbuf_16 | 200.7 | 193.0 | 208.4 | 56.9 | 53.8 | 114.5 | 8.00 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 15.44 / 4.44 um = **3.48** (devices on X in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 115.2 / 115.4 = **1.00** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 160 fF): tpLH / tpHL 199.8 / 215.8 ps, skew |tpLH - tpHL| / tp = 7.7%; rise / fall 118.1 / 114.2 ps, |rise - fall| / mean = 3.4%.
- Balance target (clock cell, reports/sizing.md): both <= 10%: **met**.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.00148 | 0.00438 | 0.01296 | 0.03836 | 0.1135 | 0.336 |
|---|---|---|---|---|---|---|---|
| 0.01 | 81.0 / 81.9 | 82.1 / 83.0 | 85.0 / 85.8 | 92.2 / 93.2 | 108.5 / 110.4 | 146.9 / 151.1 | 252.5 / 260.8 |
| 0.053 | 95.2 / 101.5 | 96.3 / 102.5 | 99.2 / 105.4 | 106.3 / 112.7 | 122.6 / 129.9 | 161.1 / 170.6 | 266.6 / 280.4 |
| 0.122 | 119.7 / 133.8 | 120.8 / 134.8 | 123.7 / 137.7 | 130.8 / 145.0 | 147.0 / 162.0 | 185.4 / 202.7 | 291.0 / 312.5 |
| 0.282 | 163.0 / 202.2 | 164.3 / 203.5 | 167.9 / 206.7 | 176.5 / 214.5 | 194.4 / 232.3 | 233.7 / 273.4 | 339.4 / 383.4 |
| 0.493 | 196.7 / 271.7 | 198.3 / 273.1 | 202.7 / 277.0 | 213.0 / 286.2 | 233.9 / 306.0 | 275.6 / 348.8 | 381.6 / 459.5 |

**ss**

| slew \ load | 0.0005 | 0.00148 | 0.00438 | 0.01296 | 0.03836 | 0.1135 | 0.336 |
|---|---|---|---|---|---|---|---|
| 0.01 | 149.5 / 116.3 | 151.3 / 117.8 | 156.2 / 121.9 | 168.0 / 132.6 | 194.1 / 158.0 | 251.0 / 219.3 | 395.5 / 387.2 |
| 0.053 | 167.5 / 137.5 | 169.3 / 139.0 | 174.2 / 143.1 | 186.0 / 153.7 | 212.1 / 179.1 | 269.1 / 240.4 | 413.5 / 408.4 |
| 0.122 | 198.5 / 172.1 | 200.3 / 173.5 | 205.2 / 177.6 | 217.0 / 188.2 | 242.9 / 213.4 | 299.9 / 274.6 | 444.5 / 442.8 |
| 0.282 | 273.1 / 251.4 | 274.9 / 252.9 | 279.7 / 257.0 | 291.5 / 267.5 | 317.4 / 292.6 | 374.1 / 353.7 | 519.0 / 522.2 |
| 0.493 | 363.7 / 341.1 | 365.7 / 342.8 | 371.2 / 347.5 | 384.1 / 359.0 | 411.6 / 385.6 | 469.3 / 447.8 | 614.0 / 616.3 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.01296 pF: rise 62.49 fJ, fall 78.69 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.01845 | 0.008408 | 0.01845 (when !A) |
| ss | 0.02002 | 0.05081 | 0.05081 (when A) |
