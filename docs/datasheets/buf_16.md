# buf_16

`sky130_belt_sc_16t__buf_16`: X = (A). Spec (`cells/belt.prs`): `A<52> -> n1-{3} ; ~A<79> -> n1+{3} ; n1<144> -> X-{9} ; ~n1<252> -> X+{9}`

![layout of buf_16](buf_16.png)

Area 35.03 um2 (6.44 x 5.44 um, 14 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 13.76 / 13.76 | 13.51 / 13.53 |
| X | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | buf_16 | 86.1 | 77.6 | 94.6 | 32.1 | 27.8 | 207.8 | 13.74 | 84.9 |
| tt | hd:buf_16 | 109.6 | 102.7 | 116.4 | 48.8 | 32.5 | 208.3 | 14.39 | - |
| ss | buf_16 | 122.5 | 111.6 | 133.4 | 42.6 | 38.4 | 164.6 | 13.51 | 119.9 |
| ss | hd:buf_16 | 164.9 | 155.9 | 173.8 | 67.2 | 46.2 | 164.1 | 14.08 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 18.90 / 10.80 um = **1.75** (devices on X in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 94.6 / 77.6 = **1.22** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 800 fF): tpLH / tpHL 315.5 / 269.5 ps, skew |tpLH - tpHL| / tp = 15.7%; rise / fall 347.9 / 197.4 ps, |rise - fall| / mean = 55.2%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001751 | 0.006129 | 0.02146 | 0.07513 | 0.2631 | 0.921 |
|---|---|---|---|---|---|---|---|
| 0.01 | 47.2 / 69.0 | 47.8 / 69.7 | 49.8 / 72.0 | 55.9 / 78.5 | 73.3 / 94.9 | 128.7 / 135.2 | 318.7 / 256.5 |
| 0.053 | 62.9 / 85.1 | 63.5 / 85.8 | 65.5 / 88.1 | 71.5 / 94.6 | 88.8 / 110.9 | 144.2 / 151.2 | 334.7 / 272.5 |
| 0.122 | 84.7 / 113.0 | 85.4 / 113.7 | 87.7 / 116.0 | 94.0 / 122.5 | 111.6 / 138.7 | 166.8 / 179.1 | 357.4 / 300.5 |
| 0.282 | 112.9 / 162.2 | 113.9 / 163.1 | 116.8 / 165.9 | 124.9 / 173.8 | 144.3 / 192.5 | 199.7 / 235.1 | 390.5 / 357.0 |
| 0.493 | 133.4 / 206.0 | 134.5 / 207.0 | 138.0 / 210.2 | 147.7 / 219.5 | 170.1 / 241.5 | 226.3 / 288.0 | 416.3 / 411.8 |

**ss**

| slew \ load | 0.0005 | 0.001751 | 0.006129 | 0.02146 | 0.07513 | 0.2631 | 0.921 |
|---|---|---|---|---|---|---|---|
| 0.01 | 67.5 / 95.6 | 68.4 / 96.6 | 71.1 / 99.6 | 79.4 / 108.6 | 102.6 / 131.5 | 173.7 / 189.5 | 417.1 / 368.7 |
| 0.053 | 85.0 / 112.4 | 85.8 / 113.3 | 88.6 / 116.3 | 96.8 / 125.3 | 120.0 / 148.1 | 191.1 / 206.2 | 434.6 / 385.4 |
| 0.122 | 113.5 / 141.2 | 114.4 / 142.1 | 117.1 / 145.1 | 125.3 / 154.0 | 148.3 / 176.6 | 219.5 / 234.7 | 463.4 / 414.1 |
| 0.282 | 162.9 / 201.7 | 164.0 / 202.7 | 167.5 / 206.1 | 177.1 / 215.7 | 201.7 / 239.6 | 273.2 / 298.5 | 517.1 / 478.2 |
| 0.493 | 206.8 / 257.1 | 208.2 / 258.3 | 212.4 / 262.3 | 224.1 / 273.5 | 251.5 / 300.5 | 324.0 / 363.1 | 567.5 / 543.9 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.02146 pF: rise 95.36 fJ, fall 132.84 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 6.165 | 1.992 | 6.165 (when !A) |
| ss | 28.78 | 9.441 | 28.78 (when !A) |
