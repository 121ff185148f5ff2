# buf_32

`sky130_belt_sc_18t__buf_32`: X = (A). Spec (`cells/belt_18t.prs`): `A<88> -> n1-{5} ; ~A<176> -> n1+{5} ; n1<288> -> X-{15} ; ~n1<576> -> X+{15}`

![layout of buf_32](buf_32.png)

Area 61.93 um2 (10.12 x 6.12 um, 22 sites of belt_18t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 26.83 / 26.80 | 26.35 / 26.37 |
| X | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | buf_32 | 85.8 | 81.6 | 90.0 | 30.1 | 26.7 | 420.5 | 26.83 | 84.8 |
| tt | hd:buf_16 | 109.6 | 102.7 | 116.4 | 48.8 | 32.5 | 208.3 | 14.39 | - |
| ss | buf_32 | 122.0 | 117.8 | 126.2 | 40.4 | 36.5 | 333.0 | 26.35 | 119.8 |
| ss | hd:buf_16 | 164.9 | 155.9 | 173.8 | 67.2 | 46.2 | 164.1 | 14.08 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 43.20 / 21.60 um = **2.00** (devices on X in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 90.0 / 81.6 = **1.10** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 1600 fF): tpLH / tpHL 294.9 / 263.6 ps, skew |tpLH - tpHL| / tp = 11.2%; rise / fall 304.5 / 195.2 ps, |rise - fall| / mean = 43.7%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.002005 | 0.008041 | 0.03225 | 0.1293 | 0.5187 | 2.08 |
|---|---|---|---|---|---|---|---|
| 0.01 | 53.1 / 65.9 | 53.5 / 66.3 | 55.0 / 67.8 | 59.9 / 73.1 | 75.1 / 88.1 | 126.0 / 129.3 | 323.6 / 271.3 |
| 0.053 | 68.6 / 82.4 | 69.0 / 82.8 | 70.4 / 84.3 | 75.4 / 89.5 | 90.6 / 104.4 | 141.4 / 145.7 | 338.9 / 287.8 |
| 0.122 | 92.0 / 110.2 | 92.5 / 110.6 | 94.0 / 112.1 | 99.3 / 117.3 | 114.7 / 132.2 | 165.4 / 173.5 | 362.8 / 315.7 |
| 0.282 | 124.3 / 157.8 | 124.8 / 158.3 | 126.9 / 160.2 | 133.7 / 166.6 | 151.8 / 184.2 | 203.5 / 228.1 | 401.1 / 370.8 |
| 0.493 | 148.9 / 199.6 | 149.5 / 200.1 | 151.9 / 202.4 | 160.1 / 209.9 | 181.5 / 230.7 | 235.2 / 278.9 | 432.3 / 423.3 |

**ss**

| slew \ load | 0.0005 | 0.002005 | 0.008041 | 0.03225 | 0.1293 | 0.5187 | 2.08 |
|---|---|---|---|---|---|---|---|
| 0.01 | 76.1 / 90.8 | 76.6 / 91.4 | 78.6 / 93.4 | 85.4 / 100.4 | 106.2 / 121.1 | 172.2 / 180.0 | 425.5 / 387.5 |
| 0.053 | 93.2 / 108.0 | 93.7 / 108.5 | 95.7 / 110.6 | 102.6 / 117.6 | 123.3 / 138.2 | 189.4 / 197.2 | 442.6 / 404.7 |
| 0.122 | 122.0 / 137.0 | 122.5 / 137.5 | 124.4 / 139.5 | 131.2 / 146.5 | 151.8 / 167.0 | 217.8 / 225.9 | 471.1 / 433.7 |
| 0.282 | 175.8 / 196.5 | 176.4 / 197.1 | 178.9 / 199.3 | 187.0 / 207.0 | 209.5 / 228.9 | 276.2 / 288.9 | 529.4 / 496.8 |
| 0.493 | 224.4 / 250.1 | 225.2 / 250.8 | 228.2 / 253.5 | 238.1 / 262.6 | 264.1 / 287.5 | 333.1 / 351.3 | 586.6 / 560.4 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.03225 pF: rise 203.92 fJ, fall 270.63 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 12.47 | 3.94 | 12.47 (when !A) |
| ss | 55.41 | 17.82 | 55.41 (when !A) |
