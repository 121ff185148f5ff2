# inv_hvt_8

`sky130_belt_sc_16t__inv_hvt_8`: Y = (!A). Spec (`cells/belt.prs`): `A<72> -> Y-{4} ; ~A<108,hvt> -> Y+{4}`

![layout of inv_hvt_8](inv_hvt_8.png)

Area 12.51 um2 (2.30 x 5.44 um, 5 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 18.18 / 18.19 | 17.73 / 17.73 |
| Y | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | inv_hvt_8 | 86.0 | 101.5 | 70.5 | 114.6 | 56.0 | 136.6 | 18.20 | 86.0 |
| tt | hd:inv_8 | 97.0 | 111.6 | 82.4 | 127.5 | 65.8 | 144.7 | 19.16 | - |
| ss | inv_hvt_8 | 123.4 | 137.8 | 109.1 | 152.5 | 76.7 | 106.5 | 17.76 | 121.3 |
| ss | hd:inv_8 | 144.1 | 158.6 | 129.6 | 175.1 | 92.7 | 112.9 | 18.75 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 8.10 / 5.40 um = **1.50** (devices on Y in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 70.5 / 101.5 = **0.69** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 80 fF): tpLH / tpHL 131.4 / 71.9 ps, skew |tpLH - tpHL| / tp = 58.6%; rise / fall 111.4 / 51.0 ps, |rise - fall| / mean = 74.4%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.00133 | 0.003537 | 0.009407 | 0.02502 | 0.06655 | 0.177 |
|---|---|---|---|---|---|---|---|
| 0.01 | 16.7 / 9.6 | 17.6 / 10.0 | 19.9 / 10.9 | 25.8 / 13.3 | 40.8 / 19.2 | 78.9 / 34.3 | 178.3 / 74.4 |
| 0.053 | 34.6 / 16.0 | 35.8 / 16.9 | 38.7 / 19.1 | 45.1 / 23.9 | 59.5 / 33.3 | 97.6 / 50.2 | 197.5 / 90.2 |
| 0.122 | 53.9 / 17.8 | 55.8 / 19.3 | 60.5 / 22.7 | 70.9 / 30.4 | 91.0 / 45.3 | 129.6 / 71.6 | 229.6 / 116.2 |
| 0.282 | 86.3 / 13.1 | 89.4 / 15.4 | 97.1 / 20.9 | 113.8 / 33.1 | 146.1 / 56.9 | 202.4 / 98.6 | 305.0 / 167.3 |
| 0.493 | 121.0 / 0.2 | 125.1 / 3.3 | 135.3 / 10.9 | 157.9 / 27.6 | 202.2 / 60.1 | 279.4 / 117.0 | 405.3 / 210.3 |

**ss**

| slew \ load | 0.0005 | 0.00133 | 0.003537 | 0.009407 | 0.02502 | 0.06655 | 0.177 |
|---|---|---|---|---|---|---|---|
| 0.01 | 22.4 / 13.1 | 23.7 / 13.7 | 26.8 / 15.0 | 34.8 / 18.5 | 54.7 / 27.1 | 105.5 / 49.3 | 238.8 / 108.2 |
| 0.053 | 42.9 / 25.3 | 44.2 / 26.3 | 47.0 / 28.8 | 54.5 / 34.2 | 74.2 / 44.7 | 125.4 / 67.2 | 259.9 / 126.1 |
| 0.122 | 67.9 / 34.8 | 69.9 / 36.4 | 75.2 / 40.4 | 86.6 / 49.2 | 108.4 / 66.2 | 159.3 / 96.0 | 293.9 / 155.3 |
| 0.282 | 109.1 / 44.5 | 112.8 / 47.3 | 121.5 / 53.9 | 140.8 / 68.4 | 177.4 / 96.3 | 239.6 / 144.5 | 373.2 / 222.7 |
| 0.493 | 150.2 / 47.5 | 155.4 / 51.3 | 168.0 / 60.7 | 195.3 / 81.4 | 247.4 / 120.5 | 335.1 / 187.4 | 479.9 / 294.8 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.009407 pF: rise 43.96 fJ, fall -14.24 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.003029 | 0.008927 | 0.008927 (when A) |
| ss | 0.03858 | 0.008079 | 0.03858 (when !A) |
