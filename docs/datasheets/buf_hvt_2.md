# buf_hvt_2

`sky130_belt_sc_16t__buf_hvt_2`: X = (A). Spec (`cells/belt.prs`): `A<5> -> n1- ; ~A<12,hvt> -> n1+ ; n1<18> -> X- ; ~n1<27,hvt> -> X+`

![layout of buf_hvt_2](buf_hvt_2.png)

Area 12.51 um2 (2.30 x 5.44 um, 5 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 1.94 / 1.94 | 1.87 / 1.87 |
| X | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | buf_hvt_2 | 110.5 | 115.9 | 105.2 | 53.3 | 30.6 | 28.4 | 1.94 | 109.7 |
| tt | hd:buf_2 | 126.0 | 115.7 | 136.4 | 51.0 | 36.2 | 27.0 | 1.92 | - |
| ss | buf_hvt_2 | 179.2 | 201.9 | 156.5 | 74.0 | 43.0 | 22.3 | 1.87 | 174.1 |
| ss | hd:buf_2 | 197.7 | 185.1 | 210.3 | 70.5 | 52.5 | 21.2 | 1.88 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 2.02 / 1.35 um = **1.50** (devices on X in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 105.2 / 115.9 = **0.91** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 20 fF): tpLH / tpHL 173.1 / 161.1 ps, skew |tpLH - tpHL| / tp = 7.2%; rise / fall 117.2 / 53.3 ps, |rise - fall| / mean = 75.0%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001051 | 0.002209 | 0.004642 | 0.009757 | 0.02051 | 0.0431 |
|---|---|---|---|---|---|---|---|
| 0.01 | 67.8 / 78.7 | 70.3 / 80.7 | 75.3 / 84.4 | 85.1 / 91.0 | 104.5 / 102.3 | 144.1 / 121.6 | 226.0 / 156.9 |
| 0.053 | 82.7 / 97.4 | 85.2 / 99.4 | 90.2 / 103.1 | 99.9 / 109.6 | 119.2 / 120.9 | 158.7 / 140.3 | 240.7 / 175.6 |
| 0.122 | 106.2 / 129.3 | 108.7 / 131.2 | 113.7 / 134.9 | 123.4 / 141.4 | 142.6 / 152.7 | 181.9 / 172.1 | 263.9 / 207.5 |
| 0.282 | 140.5 / 195.4 | 143.4 / 197.7 | 148.9 / 201.9 | 159.1 / 209.3 | 178.6 / 221.4 | 217.9 / 241.6 | 299.5 / 277.4 |
| 0.493 | 165.7 / 261.6 | 169.0 / 264.4 | 175.3 / 269.5 | 186.5 / 278.1 | 206.6 / 292.1 | 245.9 / 314.2 | 327.7 / 351.7 |

**ss**

| slew \ load | 0.0005 | 0.001051 | 0.002209 | 0.004642 | 0.009757 | 0.02051 | 0.0431 |
|---|---|---|---|---|---|---|---|
| 0.01 | 122.2 / 114.7 | 126.1 / 117.4 | 133.6 / 122.6 | 147.8 / 131.9 | 175.1 / 147.9 | 228.9 / 175.9 | 339.2 / 227.2 |
| 0.053 | 141.3 / 135.1 | 145.2 / 137.8 | 152.6 / 143.0 | 166.9 / 152.2 | 194.2 / 168.3 | 248.0 / 196.3 | 357.9 / 247.7 |
| 0.122 | 173.0 / 168.9 | 176.9 / 171.6 | 184.4 / 176.8 | 198.6 / 186.0 | 225.7 / 202.1 | 279.4 / 229.9 | 389.3 / 281.4 |
| 0.282 | 246.3 / 247.3 | 250.2 / 250.0 | 257.7 / 255.3 | 271.9 / 264.6 | 298.9 / 280.7 | 352.4 / 308.6 | 462.4 / 360.2 |
| 0.493 | 325.4 / 334.8 | 329.8 / 338.0 | 338.0 / 344.0 | 353.1 / 354.5 | 381.1 / 372.2 | 434.9 / 401.5 | 544.8 / 453.9 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.004642 pF: rise 12.04 fJ, fall 18.47 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.002319 | 0.00343 | 0.00343 (when A) |
| ss | 0.008178 | 0.01607 | 0.01607 (when A) |
