# buf_8

`sky130_belt_sc_18t__buf_8`: X = (A). Spec (`cells/belt_18t.prs`): `A<26> -> n1-{2} ; ~A<40> -> n1+{2} ; n1<72> -> X-{4} ; ~n1<144> -> X+{4}`

![layout of buf_8](buf_8.png)

Area 25.34 um2 (4.14 x 6.12 um, 9 sites of belt_18t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 7.15 / 7.14 | 7.02 / 7.02 |
| X | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | buf_8 | 87.6 | 77.0 | 98.1 | 30.1 | 28.5 | 108.2 | 7.14 | 86.4 |
| tt | hd:buf_8 | 110.3 | 103.3 | 117.3 | 48.9 | 32.4 | 104.6 | 7.34 | - |
| ss | buf_8 | 124.8 | 112.1 | 137.5 | 40.4 | 39.1 | 85.5 | 7.02 | 122.3 |
| ss | hd:buf_8 | 166.2 | 156.9 | 175.4 | 67.1 | 46.1 | 82.5 | 7.19 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 10.80 / 5.40 um = **2.00** (devices on X in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 98.1 / 77.0 = **1.27** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 400 fF): tpLH / tpHL 289.3 / 271.7 ps, skew |tpLH - tpHL| / tp = 6.3%; rise / fall 304.3 / 196.4 ps, |rise - fall| / mean = 43.1%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001593 | 0.005072 | 0.01616 | 0.05146 | 0.1639 | 0.522 |
|---|---|---|---|---|---|---|---|
| 0.01 | 48.4 / 72.0 | 49.4 / 73.2 | 52.3 / 76.6 | 59.9 / 85.2 | 79.7 / 104.6 | 137.3 / 150.5 | 318.4 / 281.1 |
| 0.053 | 64.4 / 88.0 | 65.4 / 89.2 | 68.3 / 92.6 | 75.8 / 101.1 | 95.5 / 120.5 | 153.2 / 166.4 | 334.2 / 297.1 |
| 0.122 | 87.4 / 115.7 | 88.5 / 116.9 | 91.7 / 120.2 | 99.6 / 128.8 | 119.4 / 148.1 | 176.9 / 194.1 | 358.1 / 324.8 |
| 0.282 | 118.3 / 165.5 | 119.8 / 167.0 | 123.9 / 171.0 | 133.8 / 181.1 | 155.4 / 202.8 | 213.2 / 250.5 | 394.6 / 381.4 |
| 0.493 | 141.9 / 209.4 | 143.7 / 211.0 | 148.6 / 215.8 | 160.5 / 227.7 | 185.0 / 252.7 | 243.4 / 303.8 | 424.3 / 436.2 |

**ss**

| slew \ load | 0.0005 | 0.001593 | 0.005072 | 0.01616 | 0.05146 | 0.1639 | 0.522 |
|---|---|---|---|---|---|---|---|
| 0.01 | 70.1 / 99.2 | 71.5 / 100.8 | 75.5 / 105.3 | 86.0 / 117.1 | 112.4 / 144.3 | 186.6 / 210.2 | 418.7 / 401.9 |
| 0.053 | 87.8 / 115.9 | 89.2 / 117.5 | 93.2 / 122.0 | 103.7 / 133.7 | 130.0 / 160.9 | 204.2 / 226.9 | 436.5 / 418.5 |
| 0.122 | 117.0 / 144.4 | 118.4 / 146.0 | 122.3 / 150.5 | 132.7 / 162.1 | 158.9 / 189.2 | 233.2 / 255.2 | 465.3 / 447.0 |
| 0.282 | 169.6 / 205.2 | 171.4 / 207.0 | 176.3 / 211.9 | 188.3 / 224.3 | 216.0 / 252.4 | 290.4 / 318.9 | 522.4 / 510.9 |
| 0.493 | 217.2 / 260.8 | 219.3 / 262.9 | 225.4 / 268.7 | 239.8 / 283.0 | 270.2 / 314.2 | 345.8 / 384.0 | 578.2 / 576.6 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.01616 pF: rise 51.10 fJ, fall 68.53 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 3.188 | 1.167 | 3.188 (when !A) |
| ss | 14.29 | 5.854 | 14.29 (when !A) |
