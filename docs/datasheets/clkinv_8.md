# clkinv_8

`sky130_belt_sc_16t__clkinv_8`: Y = (!A). Spec (`cells/belt.prs`): `A<72> -> Y-{15} ; ~A<288> -> Y+{15}`

![layout of clkinv_8](clkinv_8.png)

Area 40.04 um2 (7.36 x 5.44 um, 16 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 37.16 / 37.23 | 36.29 / 36.34 |
| Y | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | clkinv_8 | 83.6 | 81.7 | 85.4 | 78.8 | 85.5 | 277.7 | 37.21 | 80.1 |
| tt | hd:clkinv_8 | 109.4 | 120.1 | 98.7 | 109.2 | 102.9 | 167.2 | 22.17 | - |
| ss | clkinv_8 | 142.7 | 127.4 | 158.0 | 106.2 | 159.6 | 216.0 | 36.30 | 137.7 |
| ss | hd:clkinv_8 | 174.0 | 186.4 | 161.6 | 155.1 | 167.5 | 130.9 | 21.75 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 21.60 / 5.40 um = **4.00** (devices on Y in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 85.4 / 81.7 = **1.04** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 400 fF): tpLH / tpHL 148.4 / 185.6 ps, skew |tpLH - tpHL| / tp = 22.3%; rise / fall 155.1 / 184.5 ps, |rise - fall| / mean = 17.3%.
- Balance target (clock cell, reports/sizing.md): both <= 10%: **NOT met**.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001795 | 0.006443 | 0.02313 | 0.08303 | 0.2981 | 1.07 |
|---|---|---|---|---|---|---|---|
| 0.01 | 10.5 / 14.1 | 10.9 / 14.7 | 12.3 / 16.6 | 16.9 / 23.1 | 32.6 / 44.7 | 87.2 / 119.1 | 283.0 / 384.6 |
| 0.053 | 19.3 / 23.2 | 20.2 / 24.2 | 23.2 / 27.2 | 31.2 / 36.1 | 49.4 / 58.7 | 104.0 / 133.9 | 299.4 / 399.6 |
| 0.122 | 25.0 / 29.2 | 26.3 / 30.5 | 30.7 / 35.2 | 43.2 / 48.6 | 72.1 / 81.0 | 131.7 / 158.2 | 326.6 / 424.0 |
| 0.282 | 31.7 / 35.3 | 33.6 / 37.4 | 39.9 / 44.0 | 58.3 / 63.6 | 102.8 / 112.3 | 192.1 / 215.3 | 391.0 / 481.7 |
| 0.493 | 36.6 / 39.2 | 39.0 / 41.8 | 46.8 / 50.1 | 70.1 / 74.9 | 127.9 / 137.4 | 248.6 / 273.0 | 476.1 / 558.5 |

**ss**

| slew \ load | 0.0005 | 0.001795 | 0.006443 | 0.02313 | 0.08303 | 0.2981 | 1.07 |
|---|---|---|---|---|---|---|---|
| 0.01 | 13.3 / 26.1 | 13.8 / 27.2 | 15.5 / 31.0 | 21.4 / 43.8 | 41.2 / 85.7 | 110.8 / 230.8 | 360.8 / 748.4 |
| 0.053 | 24.9 / 43.1 | 25.9 / 44.2 | 29.2 / 47.7 | 38.0 / 60.2 | 58.8 / 103.1 | 128.5 / 249.8 | 378.5 / 768.3 |
| 0.122 | 30.8 / 66.5 | 32.5 / 68.3 | 38.1 / 74.1 | 53.1 / 90.7 | 85.6 / 133.9 | 157.2 / 281.1 | 407.3 / 800.4 |
| 0.282 | 31.0 / 105.2 | 33.8 / 108.1 | 42.9 / 117.5 | 68.0 / 144.4 | 123.1 / 206.8 | 224.0 / 355.6 | 473.8 / 875.5 |
| 0.493 | 21.7 / 145.1 | 25.4 / 149.0 | 37.8 / 161.9 | 72.5 / 198.7 | 150.0 / 284.4 | 292.8 / 455.7 | 562.2 / 975.1 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.02313 pF: rise 106.74 fJ, fall -42.09 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.001102 | 8.583 | 8.583 (when A) |
| ss | 0.0174 | 43.33 | 43.33 (when A) |
