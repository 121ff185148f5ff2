# clkinv_hvt_4

`sky130_belt_sc_16t__clkinv_hvt_4`: Y = (!A). Spec (`cells/belt.prs`): `A<36> -> Y-{5} ; ~A<126,hvt> -> Y+{5}`

![layout of clkinv_hvt_4](clkinv_hvt_4.png)

Area 15.01 um2 (2.76 x 5.44 um, 6 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 15.73 / 15.72 | 15.40 / 15.41 |
| Y | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | clkinv_hvt_4 | 97.9 | 108.9 | 86.9 | 95.2 | 88.0 | 118.9 | 15.73 | 93.8 |
| tt | hd:clkinv_4 | 109.7 | 120.4 | 99.0 | 109.6 | 102.9 | 83.9 | 11.09 | - |
| ss | clkinv_hvt_4 | 146.5 | 159.3 | 133.8 | 129.7 | 130.3 | 92.9 | 15.41 | 137.5 |
| ss | hd:clkinv_4 | 174.6 | 187.0 | 162.2 | 155.1 | 167.5 | 65.7 | 10.88 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 9.45 / 2.70 um = **3.50** (devices on Y in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 86.9 / 108.9 = **0.80** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 40 fF): tpLH / tpHL 87.8 / 81.6 ps, skew |tpLH - tpHL| / tp = 7.3%; rise / fall 56.5 / 56.2 ps, |rise - fall| / mean = 0.6%.
- Balance target (clock cell, reports/sizing.md): both <= 10%: **met**.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001366 | 0.003733 | 0.0102 | 0.02786 | 0.07613 | 0.208 |
|---|---|---|---|---|---|---|---|
| 0.01 | 14.3 / 15.4 | 15.1 / 16.3 | 17.2 / 18.5 | 22.7 / 24.3 | 36.7 / 39.1 | 74.2 / 78.2 | 175.9 / 184.3 |
| 0.053 | 30.8 / 26.3 | 32.1 / 27.6 | 35.2 / 31.0 | 42.1 / 38.5 | 56.3 / 54.1 | 93.9 / 93.7 | 195.6 / 200.0 |
| 0.122 | 47.6 / 34.2 | 49.7 / 36.2 | 54.8 / 41.5 | 65.9 / 53.2 | 87.0 / 76.6 | 126.2 / 119.5 | 228.2 / 225.7 |
| 0.282 | 74.7 / 40.3 | 78.1 / 43.7 | 86.5 / 51.9 | 104.7 / 70.4 | 139.2 / 107.0 | 197.9 / 172.3 | 303.7 / 286.9 |
| 0.493 | 102.0 / 39.6 | 106.6 / 44.1 | 118.0 / 55.3 | 143.1 / 80.4 | 191.1 / 129.9 | 272.6 / 218.0 | 403.7 / 365.6 |

**ss**

| slew \ load | 0.0005 | 0.001366 | 0.003733 | 0.0102 | 0.02786 | 0.07613 | 0.208 |
|---|---|---|---|---|---|---|---|
| 0.01 | 18.8 / 23.2 | 19.9 / 24.4 | 22.7 / 27.8 | 29.9 / 36.6 | 48.6 / 59.1 | 98.8 / 119.0 | 235.6 / 282.0 |
| 0.053 | 38.7 / 38.5 | 40.0 / 40.0 | 43.4 / 43.8 | 50.6 / 52.7 | 69.5 / 75.8 | 120.1 / 136.6 | 257.1 / 299.8 |
| 0.122 | 61.0 / 55.7 | 63.3 / 58.1 | 68.9 / 64.2 | 81.0 / 77.7 | 103.9 / 104.5 | 154.5 / 165.3 | 291.7 / 329.2 |
| 0.282 | 96.7 / 79.9 | 100.7 / 83.9 | 110.4 / 93.6 | 131.2 / 115.5 | 170.1 / 158.3 | 235.0 / 233.9 | 372.2 / 397.6 |
| 0.493 | 130.4 / 99.1 | 136.4 / 104.7 | 150.3 / 118.5 | 180.5 / 148.8 | 236.5 / 207.9 | 328.4 / 311.1 | 478.7 / 488.7 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.0102 pF: rise 42.72 fJ, fall -15.35 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.0006442 | 0.01146 | 0.01146 (when A) |
| ss | 0.0153 | 0.01364 | 0.0153 (when !A) |
