# buf_hvt_12

`sky130_belt_sc_16t__buf_hvt_12`: X = (A). Spec (`cells/belt.prs`): `A<35> -> n1-{3} ; ~A<53,hvt> -> n1+{3} ; n1<108> -> X-{6} ; ~n1<164,hvt> -> X+{6}`

![layout of buf_hvt_12](buf_hvt_12.png)

Area 27.53 um2 (5.06 x 5.44 um, 11 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 9.21 / 9.21 | 9.00 / 8.99 |
| X | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | buf_hvt_12 | 103.7 | 93.9 | 113.5 | 40.8 | 29.5 | 140.0 | 9.21 | 103.2 |
| tt | hd:buf_12 | 110.1 | 100.7 | 119.6 | 44.5 | 32.0 | 144.2 | 9.61 | - |
| ss | buf_hvt_12 | 152.7 | 140.1 | 165.2 | 55.3 | 40.4 | 110.3 | 9.00 | 150.3 |
| ss | hd:buf_12 | 165.7 | 153.3 | 178.1 | 61.8 | 45.2 | 113.6 | 9.40 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 12.30 / 8.10 um = **1.52** (devices on X in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 113.5 / 93.9 = **1.21** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 120 fF): tpLH / tpHL 163.1 / 175.6 ps, skew |tpLH - tpHL| / tp = 7.4%; rise / fall 111.8 / 54.9 ps, |rise - fall| / mean = 68.2%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001425 | 0.004062 | 0.01158 | 0.03299 | 0.09403 | 0.268 |
|---|---|---|---|---|---|---|---|
| 0.01 | 54.3 / 86.4 | 55.1 / 87.3 | 57.3 / 89.4 | 63.0 / 94.6 | 77.3 / 105.7 | 115.0 / 127.7 | 218.8 / 175.2 |
| 0.053 | 70.3 / 104.9 | 71.1 / 105.7 | 73.3 / 107.9 | 79.0 / 113.0 | 93.2 / 124.1 | 130.7 / 146.1 | 234.5 / 193.6 |
| 0.122 | 94.0 / 136.9 | 94.8 / 137.7 | 97.1 / 139.8 | 102.8 / 145.0 | 117.1 / 155.9 | 154.4 / 178.0 | 258.2 / 225.5 |
| 0.282 | 126.9 / 207.2 | 128.0 / 208.1 | 130.7 / 210.5 | 137.2 / 216.2 | 152.4 / 228.1 | 189.9 / 250.8 | 293.6 / 298.7 |
| 0.493 | 151.2 / 279.6 | 152.4 / 280.7 | 155.7 / 283.6 | 163.5 / 290.4 | 180.1 / 304.4 | 218.2 / 330.2 | 321.9 / 380.7 |

**ss**

| slew \ load | 0.0005 | 0.001425 | 0.004062 | 0.01158 | 0.03299 | 0.09403 | 0.268 |
|---|---|---|---|---|---|---|---|
| 0.01 | 81.2 / 123.8 | 82.3 / 124.9 | 85.4 / 127.9 | 93.5 / 135.0 | 113.4 / 150.4 | 164.2 / 181.8 | 303.4 / 250.4 |
| 0.053 | 99.1 / 143.5 | 100.2 / 144.6 | 103.3 / 147.6 | 111.4 / 154.6 | 131.2 / 170.0 | 182.0 / 201.4 | 321.4 / 270.1 |
| 0.122 | 128.4 / 177.3 | 129.5 / 178.4 | 132.6 / 181.3 | 140.6 / 188.4 | 160.2 / 203.7 | 210.8 / 234.9 | 350.4 / 303.6 |
| 0.282 | 183.8 / 257.2 | 185.0 / 258.3 | 188.4 / 261.2 | 197.0 / 268.2 | 217.3 / 283.5 | 268.1 / 314.7 | 407.4 / 383.6 |
| 0.493 | 234.3 / 351.2 | 235.8 / 352.5 | 239.7 / 355.9 | 249.2 / 364.0 | 270.9 / 380.9 | 322.4 / 413.8 | 462.0 / 483.5 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.01158 pF: rise 61.71 fJ, fall 91.29 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.01429 | 0.0122 | 0.01429 (when !A) |
| ss | 0.02864 | 0.06586 | 0.06586 (when A) |
