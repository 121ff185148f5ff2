# clkbuf_hvt_8

`sky130_belt_sc_16t__clkbuf_hvt_8`: X = (A). Spec (`cells/belt.prs`): `A<9> -> n1- ; ~A<28,hvt> -> n1+ ; n1<34> -> X-{5} ; ~n1<118,hvt> -> X+{5}`

![layout of clkbuf_hvt_8](clkbuf_hvt_8.png)

Area 22.52 um2 (4.14 x 5.44 um, 9 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 3.72 / 3.71 | 3.64 / 3.64 |
| X | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | clkbuf_hvt_8 | 126.1 | 119.2 | 133.0 | 35.0 | 35.9 | 67.1 | 3.71 | 124.7 |
| tt | hd:clkbuf_8 | 127.7 | 118.9 | 136.5 | 39.0 | 36.2 | 73.6 | 4.25 | - |
| ss | clkbuf_hvt_8 | 189.9 | 183.2 | 196.6 | 50.5 | 51.9 | 53.1 | 3.64 | 186.3 |
| ss | hd:clkbuf_8 | 202.2 | 194.6 | 209.9 | 57.6 | 54.2 | 58.1 | 4.16 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 8.85 / 2.55 um = **3.47** (devices on X in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 133.0 / 119.2 = **1.12** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 80 fF): tpLH / tpHL 200.2 / 228.1 ps, skew |tpLH - tpHL| / tp = 13.0%; rise / fall 107.6 / 104.5 ps, |rise - fall| / mean = 2.9%.
- Balance target (clock cell, reports/sizing.md): both <= 10%: **NOT met**.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001348 | 0.003634 | 0.009798 | 0.02642 | 0.07122 | 0.192 |
|---|---|---|---|---|---|---|---|
| 0.01 | 87.1 / 101.1 | 88.7 / 102.8 | 92.5 / 106.8 | 101.2 / 116.1 | 119.6 / 135.9 | 159.9 / 178.8 | 260.4 / 282.9 |
| 0.053 | 102.4 / 120.7 | 104.0 / 122.4 | 107.9 / 126.5 | 116.5 / 135.7 | 134.9 / 155.5 | 175.3 / 198.4 | 275.6 / 302.5 |
| 0.122 | 128.4 / 153.0 | 130.0 / 154.7 | 133.8 / 158.8 | 142.4 / 168.0 | 160.7 / 187.7 | 201.0 / 230.5 | 301.3 / 334.7 |
| 0.282 | 177.9 / 226.3 | 179.8 / 228.1 | 184.4 / 232.3 | 194.2 / 241.8 | 213.7 / 261.7 | 254.7 / 304.5 | 355.1 / 408.7 |
| 0.493 | 219.2 / 304.2 | 221.5 / 306.3 | 227.0 / 311.4 | 238.7 / 322.4 | 260.9 / 344.3 | 303.9 / 388.8 | 404.9 / 493.4 |

**ss**

| slew \ load | 0.0005 | 0.001348 | 0.003634 | 0.009798 | 0.02642 | 0.07122 | 0.192 |
|---|---|---|---|---|---|---|---|
| 0.01 | 133.1 / 144.6 | 135.4 / 147.0 | 141.1 / 152.9 | 153.8 / 166.4 | 180.3 / 196.0 | 236.7 / 261.5 | 373.0 / 423.6 |
| 0.053 | 150.2 / 165.6 | 152.6 / 167.9 | 158.2 / 173.8 | 171.0 / 187.4 | 197.5 / 216.9 | 253.9 / 282.4 | 390.2 / 444.6 |
| 0.122 | 179.0 / 200.0 | 181.4 / 202.3 | 187.0 / 208.2 | 199.7 / 221.8 | 226.1 / 251.1 | 282.3 / 316.5 | 418.7 / 478.7 |
| 0.282 | 246.2 / 280.3 | 248.5 / 282.6 | 254.2 / 288.5 | 267.0 / 301.9 | 293.5 / 331.1 | 349.7 / 396.3 | 486.4 / 558.8 |
| 0.493 | 317.7 / 379.0 | 320.6 / 381.5 | 327.2 / 387.8 | 341.7 / 401.9 | 370.4 / 431.9 | 428.3 / 497.4 | 565.0 / 659.9 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.009798 pF: rise 39.09 fJ, fall 45.19 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.01196 | 0.002761 | 0.01196 (when !A) |
| ss | 0.01984 | 0.01727 | 0.01984 (when !A) |
