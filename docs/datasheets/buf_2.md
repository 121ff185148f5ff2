# buf_2

`sky130_belt_sc_16t__buf_2`: X = (A). Spec (`cells/belt.prs`): `A<5> -> n1- ; ~A<12> -> n1+ ; n1<18> -> X- ; ~n1<27> -> X+`

![layout of buf_2](buf_2.png)

Area 12.51 um2 (2.30 x 5.44 um, 5 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 2.02 / 2.02 | 1.96 / 1.96 |
| X | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | buf_2 | 94.5 | 101.2 | 87.9 | 44.1 | 29.0 | 29.1 | 2.02 | 93.3 |
| tt | hd:buf_2 | 126.0 | 115.7 | 136.4 | 51.0 | 36.2 | 27.0 | 1.92 | - |
| ss | buf_2 | 149.6 | 173.7 | 125.5 | 61.5 | 40.5 | 22.9 | 1.96 | 145.2 |
| ss | hd:buf_2 | 197.7 | 185.1 | 210.3 | 70.5 | 52.5 | 21.2 | 1.88 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 2.02 / 1.35 um = **1.50** (devices on X in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 87.9 / 101.2 = **0.87** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 20 fF): tpLH / tpHL 149.9 / 138.4 ps, skew |tpLH - tpHL| / tp = 8.0%; rise / fall 91.5 / 51.1 ps, |rise - fall| / mean = 56.7%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001204 | 0.002901 | 0.006989 | 0.01684 | 0.04056 | 0.0977 |
|---|---|---|---|---|---|---|---|
| 0.01 | 62.1 / 63.2 | 64.7 / 65.5 | 70.5 / 70.4 | 82.9 / 80.0 | 110.4 / 98.1 | 175.0 / 135.1 | 329.3 / 218.3 |
| 0.053 | 76.8 / 79.5 | 79.4 / 81.8 | 85.2 / 86.7 | 97.5 / 96.2 | 125.0 / 114.4 | 189.6 / 151.4 | 343.9 / 234.7 |
| 0.122 | 100.0 / 106.4 | 102.8 / 108.8 | 108.6 / 113.7 | 120.9 / 123.3 | 148.2 / 141.6 | 212.7 / 178.7 | 367.2 / 262.0 |
| 0.282 | 133.2 / 149.6 | 136.7 / 152.5 | 143.6 / 158.6 | 157.1 / 169.9 | 184.9 / 190.2 | 249.2 / 228.9 | 403.5 / 312.7 |
| 0.493 | 158.8 / 186.6 | 162.9 / 190.1 | 171.2 / 197.2 | 186.5 / 210.5 | 215.4 / 233.4 | 279.5 / 274.3 | 433.6 / 359.3 |

**ss**

| slew \ load | 0.0005 | 0.001204 | 0.002901 | 0.006989 | 0.01684 | 0.04056 | 0.0977 |
|---|---|---|---|---|---|---|---|
| 0.01 | 109.2 / 88.5 | 113.2 / 91.7 | 121.9 / 98.4 | 139.7 / 111.7 | 176.8 / 137.5 | 259.9 / 191.0 | 457.7 / 313.2 |
| 0.053 | 127.7 / 105.6 | 131.7 / 108.7 | 140.4 / 115.4 | 158.2 / 128.7 | 195.3 / 154.6 | 278.4 / 208.2 | 476.2 / 330.4 |
| 0.122 | 159.2 / 133.9 | 163.3 / 137.0 | 171.9 / 143.6 | 189.7 / 156.9 | 226.6 / 182.8 | 309.7 / 236.4 | 507.6 / 358.8 |
| 0.282 | 231.7 / 187.5 | 235.9 / 191.1 | 244.8 / 198.5 | 262.7 / 212.9 | 299.5 / 240.3 | 382.6 / 294.7 | 580.3 / 417.1 |
| 0.493 | 308.1 / 231.9 | 313.2 / 236.1 | 323.4 / 244.8 | 343.2 / 261.2 | 381.6 / 291.0 | 464.9 / 347.9 | 662.3 / 471.7 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.006989 pF: rise 12.39 fJ, fall 18.87 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.6713 | 0.4297 | 0.6713 (when !A) |
| ss | 3.157 | 2.431 | 3.157 (when !A) |
