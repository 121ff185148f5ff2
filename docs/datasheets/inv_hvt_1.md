# inv_hvt_1

`sky130_belt_sc_16t__inv_hvt_1`: Y = (!A). Spec (`cells/belt.prs`): `A<9> -> Y- ; ~A<22,hvt> -> Y+`

![layout of inv_hvt_1](inv_hvt_1.png)

Area 7.507 um2 (1.38 x 5.44 um, 3 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 3.19 / 3.19 | 3.12 / 3.12 |
| Y | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | inv_hvt_1 | 96.1 | 108.3 | 84.0 | 107.4 | 72.6 | 24.8 | 3.19 | 92.9 |
| tt | hd:inv_1 | 100.6 | 116.4 | 84.8 | 131.6 | 68.1 | 18.8 | 2.42 | - |
| ss | inv_hvt_1 | 142.9 | 156.7 | 129.2 | 147.1 | 105.0 | 19.5 | 3.13 | 134.8 |
| ss | hd:inv_1 | 150.4 | 167.2 | 133.6 | 181.7 | 97.2 | 14.8 | 2.37 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 1.65 / 0.68 um = **2.44** (devices on Y in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 84.0 / 108.3 = **0.78** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 10 fF): tpLH / tpHL 104.3 / 79.2 ps, skew |tpLH - tpHL| / tp = 27.3%; rise / fall 76.4 / 55.2 ps, |rise - fall| / mean = 32.3%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001018 | 0.002072 | 0.004219 | 0.008589 | 0.01749 | 0.0356 |
|---|---|---|---|---|---|---|---|
| 0.01 | 19.9 / 15.8 | 22.4 / 17.6 | 27.4 / 21.1 | 37.3 / 27.9 | 56.9 / 41.6 | 96.4 / 69.1 | 176.5 / 124.8 |
| 0.053 | 38.6 / 27.6 | 41.6 / 30.4 | 46.7 / 35.3 | 56.5 / 43.4 | 76.2 / 57.3 | 115.9 / 85.0 | 196.1 / 140.8 |
| 0.122 | 60.2 / 36.4 | 65.0 / 40.7 | 73.4 / 48.4 | 87.1 / 61.1 | 108.4 / 81.0 | 148.0 / 111.0 | 228.6 / 166.9 |
| 0.282 | 95.5 / 43.5 | 103.5 / 50.3 | 117.1 / 62.5 | 139.4 / 82.7 | 173.3 / 114.0 | 223.1 / 160.7 | 303.9 / 228.2 |
| 0.493 | 131.4 / 43.0 | 142.1 / 52.4 | 160.9 / 68.9 | 191.7 / 96.4 | 238.7 / 139.0 | 306.8 / 202.2 | 403.6 / 293.1 |

**ss**

| slew \ load | 0.0005 | 0.001018 | 0.002072 | 0.004219 | 0.008589 | 0.01749 | 0.0356 |
|---|---|---|---|---|---|---|---|
| 0.01 | 26.9 / 23.3 | 30.3 / 26.0 | 36.9 / 31.2 | 50.1 / 41.5 | 76.4 / 62.1 | 129.7 / 103.8 | 237.7 / 188.4 |
| 0.053 | 47.3 / 39.6 | 50.5 / 42.7 | 57.2 / 48.1 | 70.5 / 58.7 | 97.1 / 79.7 | 150.7 / 121.7 | 259.4 / 206.5 |
| 0.122 | 75.7 / 57.6 | 80.9 / 62.6 | 90.0 / 71.4 | 104.8 / 85.9 | 131.2 / 108.7 | 184.9 / 150.8 | 293.9 / 235.8 |
| 0.282 | 122.0 / 82.6 | 130.9 / 90.7 | 146.4 / 104.9 | 171.4 / 128.5 | 209.0 / 164.8 | 265.1 / 218.5 | 373.5 / 304.2 |
| 0.493 | 167.7 / 102.2 | 180.3 / 113.5 | 202.7 / 133.4 | 238.4 / 166.0 | 291.8 / 216.3 | 367.8 / 289.9 | 480.1 / 394.8 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.004219 pF: rise 8.98 fJ, fall -1.71 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.0002207 | 0.002402 | 0.002402 (when A) |
| ss | 0.00669 | 0.005286 | 0.00669 (when !A) |
