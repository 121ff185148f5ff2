# buf_20

`sky130_belt_sc_18t__buf_20`: X = (A). Spec (`cells/belt_18t.prs`): `A<55> -> n1-{3} ; ~A<110> -> n1+{3} ; n1<180> -> X-{10} ; ~n1<360> -> X+{10}`

![layout of buf_20](buf_20.png)

Area 42.23 um2 (6.90 x 6.12 um, 15 sites of belt_18t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 16.78 / 16.77 | 16.49 / 16.50 |
| X | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | buf_20 | 86.2 | 81.8 | 90.6 | 30.0 | 26.8 | 263.1 | 16.78 | 85.0 |
| tt | hd:buf_16 | 109.6 | 102.7 | 116.4 | 48.8 | 32.5 | 208.3 | 14.39 | - |
| ss | buf_20 | 122.6 | 117.9 | 127.3 | 40.3 | 36.7 | 208.4 | 16.49 | 120.1 |
| ss | hd:buf_16 | 164.9 | 155.9 | 173.8 | 67.2 | 46.2 | 164.1 | 14.08 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 27.00 / 13.50 um = **2.00** (devices on X in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 90.6 / 81.8 = **1.11** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 1000 fF): tpLH / tpHL 295.1 / 264.7 ps, skew |tpLH - tpHL| / tp = 10.8%; rise / fall 304.5 / 195.7 ps, |rise - fall| / mean = 43.5%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001854 | 0.006875 | 0.0255 | 0.09454 | 0.3506 | 1.3 |
|---|---|---|---|---|---|---|---|
| 0.01 | 53.3 / 66.3 | 53.8 / 66.9 | 55.7 / 68.9 | 61.6 / 75.1 | 78.4 / 91.5 | 131.6 / 134.2 | 323.9 / 272.6 |
| 0.053 | 68.7 / 82.8 | 69.2 / 83.4 | 71.1 / 85.4 | 77.0 / 91.6 | 93.8 / 107.8 | 146.9 / 150.6 | 339.1 / 289.0 |
| 0.122 | 92.1 / 110.6 | 92.7 / 111.2 | 94.8 / 113.2 | 101.0 / 119.4 | 117.9 / 135.6 | 170.9 / 178.4 | 363.0 / 317.0 |
| 0.282 | 124.2 / 158.6 | 125.0 / 159.3 | 127.7 / 161.8 | 135.7 / 169.4 | 155.2 / 188.3 | 209.0 / 233.4 | 401.2 / 372.4 |
| 0.493 | 148.7 / 200.8 | 149.6 / 201.6 | 152.8 / 204.5 | 162.3 / 213.5 | 185.1 / 235.7 | 240.6 / 284.7 | 432.3 / 425.4 |

**ss**

| slew \ load | 0.0005 | 0.001854 | 0.006875 | 0.0255 | 0.09454 | 0.3506 | 1.3 |
|---|---|---|---|---|---|---|---|
| 0.01 | 76.1 / 91.6 | 76.9 / 92.4 | 79.5 / 95.0 | 87.6 / 103.4 | 110.4 / 126.2 | 179.3 / 187.4 | 425.6 / 390.5 |
| 0.053 | 93.2 / 108.8 | 94.0 / 109.5 | 96.6 / 112.2 | 104.8 / 120.6 | 127.5 / 143.3 | 196.4 / 204.6 | 442.7 / 407.8 |
| 0.122 | 121.9 / 137.8 | 122.7 / 138.5 | 125.3 / 141.2 | 133.3 / 149.5 | 155.9 / 172.0 | 224.8 / 233.3 | 471.1 / 436.8 |
| 0.282 | 175.5 / 197.6 | 176.4 / 198.4 | 179.7 / 201.4 | 189.2 / 210.5 | 213.6 / 234.4 | 283.0 / 296.6 | 529.3 / 500.2 |
| 0.493 | 223.9 / 251.8 | 225.0 / 252.8 | 228.9 / 256.3 | 240.6 / 267.1 | 268.4 / 294.0 | 339.7 / 359.8 | 586.3 / 564.3 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.0255 pF: rise 128.09 fJ, fall 169.57 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 7.97 | 2.427 | 7.97 (when !A) |
| ss | 35.73 | 10.91 | 35.73 (when !A) |
