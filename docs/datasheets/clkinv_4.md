# clkinv_4

`sky130_belt_sc_16t__clkinv_4`: Y = (!A). Spec (`cells/belt.prs`): `A<36> -> Y-{4} ; ~A<108> -> Y+{4}`

![layout of clkinv_4](clkinv_4.png)

Area 12.51 um2 (2.30 x 5.44 um, 5 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 14.55 / 14.59 | 14.37 / 14.40 |
| Y | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | clkinv_4 | 80.9 | 80.1 | 81.7 | 79.9 | 78.1 | 108.8 | 14.58 | 77.2 |
| tt | hd:clkinv_4 | 109.7 | 120.4 | 99.0 | 109.6 | 102.9 | 83.9 | 11.09 | - |
| ss | clkinv_4 | 116.9 | 112.6 | 121.2 | 107.0 | 116.9 | 85.5 | 14.38 | 111.5 |
| ss | hd:clkinv_4 | 174.6 | 187.0 | 162.2 | 155.1 | 167.5 | 65.7 | 10.88 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 8.10 / 2.70 um = **3.00** (devices on Y in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 81.7 / 80.1 = **1.02** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 40 fF): tpLH / tpHL 73.9 / 78.0 ps, skew |tpLH - tpHL| / tp = 5.4%; rise / fall 56.6 / 53.6 ps, |rise - fall| / mean = 5.4%.
- Balance target (clock cell, reports/sizing.md): both <= 10%: **met**.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001522 | 0.00463 | 0.01409 | 0.04287 | 0.1305 | 0.397 |
|---|---|---|---|---|---|---|---|
| 0.01 | 11.0 / 13.2 | 11.8 / 14.1 | 14.2 / 16.9 | 21.1 / 25.0 | 40.9 / 47.8 | 100.0 / 115.5 | 280.0 / 320.6 |
| 0.053 | 20.6 / 22.8 | 22.3 / 24.5 | 26.9 / 29.0 | 37.0 / 39.5 | 57.7 / 63.0 | 116.9 / 131.2 | 296.6 / 336.9 |
| 0.122 | 26.8 / 29.3 | 29.5 / 31.9 | 36.5 / 38.9 | 52.5 / 55.2 | 83.5 / 87.7 | 144.6 / 157.0 | 323.8 / 362.7 |
| 0.282 | 34.1 / 36.0 | 38.0 / 40.0 | 48.2 / 50.3 | 72.5 / 74.9 | 121.4 / 125.1 | 207.9 / 217.3 | 388.3 / 423.6 |
| 0.493 | 39.7 / 40.2 | 44.4 / 45.1 | 57.3 / 58.5 | 88.2 / 90.0 | 152.8 / 156.0 | 270.6 / 279.1 | 474.1 / 504.2 |

**ss**

| slew \ load | 0.0005 | 0.001522 | 0.00463 | 0.01409 | 0.04287 | 0.1305 | 0.397 |
|---|---|---|---|---|---|---|---|
| 0.01 | 13.9 / 19.3 | 14.9 / 20.8 | 18.0 / 25.1 | 26.7 / 37.2 | 51.9 / 71.7 | 127.5 / 174.5 | 357.5 / 485.4 |
| 0.053 | 26.4 / 33.8 | 28.3 / 35.7 | 33.2 / 40.9 | 44.2 / 53.2 | 69.5 / 88.4 | 145.3 / 192.0 | 375.4 / 503.7 |
| 0.122 | 34.6 / 48.8 | 37.7 / 51.8 | 45.9 / 59.9 | 64.1 / 78.7 | 98.3 / 117.0 | 174.1 / 220.6 | 404.3 / 532.4 |
| 0.282 | 41.3 / 70.9 | 46.2 / 75.7 | 59.3 / 88.4 | 89.0 / 118.0 | 145.6 / 176.8 | 241.8 / 288.7 | 471.3 / 600.7 |
| 0.493 | 42.7 / 91.6 | 49.2 / 98.1 | 66.4 / 114.8 | 106.3 / 154.5 | 184.7 / 234.4 | 319.0 / 378.1 | 560.4 / 691.1 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.01409 pF: rise 40.44 fJ, fall -15.85 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.0008795 | 2.685 | 2.685 (when A) |
| ss | 0.02082 | 12.61 | 12.61 (when A) |
