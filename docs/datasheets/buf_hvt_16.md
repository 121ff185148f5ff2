# buf_hvt_16

`sky130_belt_sc_16t__buf_hvt_16`: X = (A). Spec (`cells/belt.prs`): `A<52> -> n1-{3} ; ~A<79,hvt> -> n1+{3} ; n1<144> -> X-{8} ; ~n1<216,hvt> -> X+{8}`

![layout of buf_hvt_16](buf_hvt_16.png)

Area 32.53 um2 (5.98 x 5.44 um, 13 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 13.33 / 13.33 | 13.02 / 13.00 |
| X | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | buf_hvt_16 | 99.2 | 92.0 | 106.5 | 43.2 | 28.5 | 194.8 | 13.33 | 98.7 |
| tt | hd:buf_16 | 109.6 | 102.7 | 116.4 | 48.8 | 32.5 | 208.3 | 14.39 | - |
| ss | buf_hvt_16 | 144.6 | 135.2 | 154.0 | 57.9 | 39.1 | 153.4 | 13.03 | 142.0 |
| ss | hd:buf_16 | 164.9 | 155.9 | 173.8 | 67.2 | 46.2 | 164.1 | 14.08 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 16.20 / 10.80 um = **1.50** (devices on X in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 106.5 / 92.0 = **1.16** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 160 fF): tpLH / tpHL 158.0 / 167.0 ps, skew |tpLH - tpHL| / tp = 5.5%; rise / fall 112.8 / 52.9 ps, |rise - fall| / mean = 72.2%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001492 | 0.004452 | 0.01329 | 0.03964 | 0.1183 | 0.353 |
|---|---|---|---|---|---|---|---|
| 0.01 | 50.0 / 79.4 | 50.6 / 80.0 | 52.5 / 81.7 | 57.5 / 86.2 | 70.9 / 96.3 | 107.7 / 117.3 | 214.1 / 164.6 |
| 0.053 | 65.8 / 98.0 | 66.4 / 98.6 | 68.2 / 100.4 | 73.2 / 104.8 | 86.4 / 114.9 | 123.1 / 135.8 | 229.3 / 183.2 |
| 0.122 | 87.7 / 130.3 | 88.4 / 130.9 | 90.3 / 132.6 | 95.4 / 137.1 | 108.7 / 147.1 | 145.2 / 168.0 | 251.4 / 215.4 |
| 0.282 | 116.4 / 199.4 | 117.2 / 200.1 | 119.5 / 202.1 | 125.3 / 207.2 | 139.5 / 218.2 | 176.1 / 240.2 | 282.4 / 288.2 |
| 0.493 | 136.1 / 270.0 | 137.1 / 270.8 | 139.8 / 273.3 | 146.7 / 279.3 | 162.3 / 292.5 | 199.5 / 317.6 | 305.5 / 368.2 |

**ss**

| slew \ load | 0.0005 | 0.001492 | 0.004452 | 0.01329 | 0.03964 | 0.1183 | 0.353 |
|---|---|---|---|---|---|---|---|
| 0.01 | 73.7 / 112.5 | 74.5 / 113.4 | 77.1 / 115.8 | 84.1 / 121.9 | 102.5 / 135.9 | 152.1 / 165.6 | 294.8 / 234.1 |
| 0.053 | 91.3 / 132.2 | 92.2 / 133.0 | 94.7 / 135.4 | 101.8 / 141.5 | 120.1 / 155.5 | 169.6 / 185.2 | 312.3 / 253.7 |
| 0.122 | 120.0 / 166.2 | 120.8 / 167.0 | 123.3 / 169.4 | 130.3 / 175.4 | 148.4 / 189.3 | 197.8 / 218.9 | 340.6 / 287.4 |
| 0.282 | 170.3 / 246.0 | 171.3 / 246.8 | 174.1 / 249.2 | 181.7 / 255.3 | 200.6 / 269.2 | 250.2 / 298.8 | 393.1 / 367.5 |
| 0.493 | 215.2 / 336.5 | 216.4 / 337.5 | 219.7 / 340.4 | 228.1 / 347.7 | 248.2 / 363.5 | 298.4 / 395.2 | 441.5 / 465.3 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.01329 pF: rise 80.72 fJ, fall 123.96 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.01995 | 0.01282 | 0.01995 (when !A) |
| ss | 0.04498 | 0.08717 | 0.08717 (when A) |
