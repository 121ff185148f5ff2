# buf_12

`sky130_belt_sc_16t__buf_12`: X = (A). Spec (`cells/belt.prs`): `A<35> -> n1-{3} ; ~A<53> -> n1+{3} ; n1<108> -> X-{9} ; ~n1<216> -> X+{9}`

![layout of buf_12](buf_12.png)

Area 35.03 um2 (6.44 x 5.44 um, 14 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 9.52 / 9.53 | 9.36 / 9.37 |
| X | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | buf_12 | 94.0 | 80.4 | 107.5 | 29.4 | 30.0 | 156.1 | 9.53 | 92.7 |
| tt | hd:buf_12 | 110.1 | 100.7 | 119.6 | 44.5 | 32.0 | 144.2 | 9.61 | - |
| ss | buf_12 | 134.9 | 117.8 | 151.9 | 40.0 | 41.6 | 123.8 | 9.36 | 132.3 |
| ss | hd:buf_12 | 165.7 | 153.3 | 178.1 | 61.8 | 45.2 | 113.6 | 9.40 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 16.20 / 8.10 um = **2.00** (devices on X in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 107.5 / 80.4 = **1.34** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 600 fF): tpLH / tpHL 295.7 / 288.5 ps, skew |tpLH - tpHL| / tp = 2.5%; rise / fall 305.9 / 203.6 ps, |rise - fall| / mean = 40.2%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001708 | 0.005836 | 0.01994 | 0.06811 | 0.2327 | 0.795 |
|---|---|---|---|---|---|---|---|
| 0.01 | 53.1 / 81.3 | 53.9 / 82.2 | 56.3 / 85.2 | 63.3 / 93.4 | 82.1 / 113.2 | 138.8 / 161.1 | 328.6 / 302.3 |
| 0.053 | 69.0 / 97.2 | 69.8 / 98.2 | 72.3 / 101.1 | 79.2 / 109.3 | 98.0 / 129.1 | 154.7 / 177.0 | 344.4 / 318.2 |
| 0.122 | 93.1 / 124.9 | 93.9 / 125.8 | 96.6 / 128.8 | 103.8 / 136.9 | 122.6 / 156.6 | 179.2 / 204.6 | 369.1 / 345.9 |
| 0.282 | 126.6 / 178.6 | 127.7 / 179.7 | 131.2 / 183.1 | 140.3 / 192.5 | 161.4 / 214.1 | 218.5 / 263.6 | 408.0 / 405.1 |
| 0.493 | 152.6 / 226.5 | 153.9 / 227.8 | 158.0 / 231.8 | 169.0 / 242.7 | 193.3 / 267.8 | 251.5 / 321.1 | 441.0 / 464.2 |

**ss**

| slew \ load | 0.0005 | 0.001708 | 0.005836 | 0.01994 | 0.06811 | 0.2327 | 0.795 |
|---|---|---|---|---|---|---|---|
| 0.01 | 77.2 / 112.7 | 78.3 / 114.0 | 81.7 / 118.0 | 91.4 / 129.3 | 116.8 / 157.4 | 189.9 / 227.3 | 432.5 / 439.0 |
| 0.053 | 94.9 / 129.4 | 96.0 / 130.7 | 99.4 / 134.7 | 109.1 / 145.9 | 134.5 / 174.0 | 207.6 / 243.9 | 450.2 / 455.7 |
| 0.122 | 124.2 / 157.8 | 125.3 / 159.1 | 128.7 / 163.0 | 138.3 / 174.3 | 163.5 / 202.1 | 236.6 / 272.1 | 479.3 / 484.0 |
| 0.282 | 179.8 / 221.3 | 181.2 / 222.6 | 185.3 / 226.8 | 196.3 / 238.5 | 223.1 / 266.8 | 296.6 / 337.1 | 539.4 / 549.2 |
| 0.493 | 230.5 / 282.0 | 232.1 / 283.5 | 237.2 / 288.4 | 250.5 / 301.9 | 280.5 / 333.5 | 355.6 / 407.1 | 598.5 / 619.7 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.01994 pF: rise 81.08 fJ, fall 102.66 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 5.686 | 1.666 | 5.686 (when !A) |
| ss | 27.32 | 8.622 | 27.32 (when !A) |
