# clkinv_hvt_8

`sky130_belt_sc_16t__clkinv_hvt_8`: Y = (!A). Spec (`cells/belt.prs`): `A<72> -> Y-{10} ; ~A<252,hvt> -> Y+{10}`

![layout of clkinv_hvt_8](clkinv_hvt_8.png)

Area 27.53 um2 (5.06 x 5.44 um, 11 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 31.33 / 31.31 | 30.67 / 30.69 |
| Y | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | clkinv_hvt_8 | 96.9 | 107.8 | 85.9 | 93.8 | 87.8 | 235.1 | 31.33 | 92.9 |
| tt | hd:clkinv_8 | 109.4 | 120.1 | 98.7 | 109.2 | 102.9 | 167.2 | 22.17 | - |
| ss | clkinv_hvt_8 | 144.8 | 157.5 | 132.0 | 128.7 | 130.6 | 183.5 | 30.69 | 136.2 |
| ss | hd:clkinv_8 | 174.0 | 186.4 | 161.6 | 155.1 | 167.5 | 130.9 | 21.75 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 18.90 / 5.40 um = **3.50** (devices on Y in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 85.9 / 107.8 = **0.80** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 80 fF): tpLH / tpHL 87.4 / 81.1 ps, skew |tpLH - tpHL| / tp = 7.5%; rise / fall 55.9 / 55.7 ps, |rise - fall| / mean = 0.5%.
- Balance target (clock cell, reports/sizing.md): both <= 10%: **met**.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001535 | 0.004714 | 0.01447 | 0.04444 | 0.1365 | 0.419 |
|---|---|---|---|---|---|---|---|
| 0.01 | 13.6 / 14.5 | 14.0 / 15.1 | 15.5 / 16.6 | 19.7 / 21.1 | 31.8 / 33.9 | 67.5 / 71.3 | 176.5 / 185.0 |
| 0.053 | 29.6 / 24.9 | 30.4 / 25.7 | 32.7 / 28.2 | 38.5 / 34.6 | 51.4 / 48.8 | 87.4 / 86.8 | 196.3 / 200.7 |
| 0.122 | 45.6 / 31.9 | 46.9 / 33.3 | 50.7 / 37.1 | 60.2 / 47.1 | 80.4 / 69.1 | 119.8 / 112.5 | 228.9 / 226.4 |
| 0.282 | 71.2 / 36.8 | 73.5 / 38.9 | 79.7 / 45.1 | 95.4 / 60.7 | 128.6 / 95.5 | 189.5 / 162.5 | 304.4 / 287.6 |
| 0.493 | 97.4 / 35.1 | 100.2 / 37.7 | 108.8 / 46.2 | 130.2 / 67.3 | 176.3 / 114.3 | 260.9 / 204.8 | 404.4 / 366.4 |

**ss**

| slew \ load | 0.0005 | 0.001535 | 0.004714 | 0.01447 | 0.04444 | 0.1365 | 0.419 |
|---|---|---|---|---|---|---|---|
| 0.01 | 17.8 / 21.7 | 18.4 / 22.5 | 20.3 / 24.9 | 25.9 / 31.7 | 42.0 / 51.2 | 90.0 / 108.5 | 236.4 / 282.9 |
| 0.053 | 37.2 / 36.7 | 38.1 / 37.8 | 40.6 / 40.6 | 46.7 / 47.7 | 62.9 / 67.6 | 111.3 / 126.0 | 258.0 / 300.7 |
| 0.122 | 58.5 / 53.0 | 59.9 / 54.5 | 64.2 / 59.0 | 74.7 / 70.5 | 96.8 / 96.0 | 145.5 / 154.6 | 292.6 / 330.2 |
| 0.282 | 92.2 / 75.4 | 94.8 / 77.9 | 102.2 / 85.3 | 120.4 / 103.9 | 158.1 / 144.7 | 225.6 / 222.4 | 373.1 / 398.6 |
| 0.493 | 124.3 / 93.0 | 127.9 / 96.4 | 138.6 / 106.6 | 164.7 / 132.7 | 219.3 / 189.2 | 315.3 / 295.9 | 479.6 / 489.7 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.01447 pF: rise 83.51 fJ, fall -33.54 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.001287 | 0.02292 | 0.02292 (when A) |
| ss | 0.0281 | 0.01955 | 0.0281 (when !A) |
