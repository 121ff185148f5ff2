# buf_24

`sky130_belt_sc_18t__buf_24`: X = (A). Spec (`cells/belt_18t.prs`): `A<56> -> n1-{4} ; ~A<140> -> n1+{4} ; n1<216> -> X-{12} ; ~n1<432> -> X+{12}`

![layout of buf_24](buf_24.png)

Area 50.67 um2 (8.28 x 6.12 um, 18 sites of belt_18t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 19.70 / 19.68 | 19.38 / 19.38 |
| X | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | buf_24 | 87.6 | 89.6 | 85.5 | 30.8 | 25.8 | 310.5 | 19.67 | 86.3 |
| tt | hd:buf_16 | 109.6 | 102.7 | 116.4 | 48.8 | 32.5 | 208.3 | 14.39 | - |
| ss | buf_24 | 125.6 | 131.1 | 120.1 | 42.3 | 35.4 | 245.7 | 19.38 | 123.0 |
| ss | hd:buf_16 | 164.9 | 155.9 | 173.8 | 67.2 | 46.2 | 164.1 | 14.08 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 32.40 / 16.20 um = **2.00** (devices on X in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 85.5 / 89.6 = **0.95** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 1200 fF): tpLH / tpHL 303.9 / 259.3 ps, skew |tpLH - tpHL| / tp = 15.8%; rise / fall 304.7 / 195.4 ps, |rise - fall| / mean = 43.7%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001911 | 0.007306 | 0.02793 | 0.1068 | 0.4081 | 1.56 |
|---|---|---|---|---|---|---|---|
| 0.01 | 59.8 / 62.4 | 60.4 / 62.9 | 62.2 / 64.7 | 68.1 / 70.3 | 85.0 / 85.7 | 137.7 / 127.2 | 332.2 / 267.1 |
| 0.053 | 75.3 / 79.0 | 75.8 / 79.5 | 77.7 / 81.3 | 83.6 / 86.9 | 100.4 / 102.2 | 153.1 / 143.8 | 347.6 / 283.7 |
| 0.122 | 100.3 / 106.6 | 100.9 / 107.0 | 102.8 / 108.8 | 108.9 / 114.5 | 125.7 / 129.8 | 178.3 / 171.5 | 372.5 / 311.5 |
| 0.282 | 137.9 / 151.8 | 138.6 / 152.4 | 141.2 / 154.6 | 149.0 / 161.7 | 168.6 / 179.8 | 222.1 / 224.0 | 416.1 / 364.4 |
| 0.493 | 168.3 / 190.5 | 169.1 / 191.2 | 172.0 / 193.8 | 181.3 / 202.2 | 204.4 / 223.6 | 260.1 / 271.8 | 454.0 / 413.8 |

**ss**

| slew \ load | 0.0005 | 0.001911 | 0.007306 | 0.02793 | 0.1068 | 0.4081 | 1.56 |
|---|---|---|---|---|---|---|---|
| 0.01 | 86.9 / 85.9 | 87.7 / 86.5 | 90.2 / 88.9 | 98.5 / 96.5 | 121.7 / 118.0 | 190.5 / 177.6 | 439.6 / 382.9 |
| 0.053 | 104.0 / 103.3 | 104.8 / 104.0 | 107.3 / 106.3 | 115.6 / 113.9 | 138.8 / 135.3 | 207.6 / 195.0 | 456.5 / 400.3 |
| 0.122 | 133.2 / 132.3 | 133.9 / 132.9 | 136.4 / 135.3 | 144.7 / 142.8 | 167.7 / 164.1 | 236.5 / 223.8 | 485.8 / 429.4 |
| 0.282 | 193.0 / 189.8 | 193.8 / 190.5 | 196.8 / 193.1 | 206.2 / 201.6 | 230.8 / 224.4 | 299.9 / 285.3 | 549.2 / 490.9 |
| 0.493 | 249.0 / 240.4 | 250.0 / 241.2 | 253.7 / 244.4 | 265.1 / 254.4 | 293.4 / 280.3 | 365.0 / 344.7 | 614.0 / 551.5 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.02793 pF: rise 149.90 fJ, fall 202.05 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 9.563 | 3.139 | 9.563 (when !A) |
| ss | 42.85 | 14.19 | 42.85 (when !A) |
