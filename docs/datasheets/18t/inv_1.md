# inv_1

`sky130_belt_sc_18t__inv_1`: Y = (!A). Spec (`cells/belt_18t.prs`): `A<9> -> Y- ; ~A<18> -> Y+`

![layout of inv_1](inv_1.png)

Area 8.446 um2 (1.38 x 6.12 um, 3 sites of belt_18t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 2.97 / 2.97 | 2.92 / 2.92 |
| Y | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | inv_1 | 83.8 | 85.4 | 82.1 | 95.8 | 69.9 | 22.9 | 2.96 | 80.2 |
| tt | hd:inv_1 | 100.6 | 116.4 | 84.8 | 131.6 | 68.1 | 18.8 | 2.42 | - |
| ss | inv_1 | 120.8 | 118.2 | 123.3 | 126.9 | 102.7 | 18.1 | 2.92 | 113.9 |
| ss | hd:inv_1 | 150.4 | 167.2 | 133.6 | 181.7 | 97.2 | 14.8 | 2.37 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 1.35 / 0.68 um = **2.00** (devices on Y in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 82.1 / 85.4 = **0.96** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 10 fF): tpLH / tpHL 91.4 / 78.1 ps, skew |tpLH - tpHL| / tp = 15.7%; rise / fall 75.5 / 54.7 ps, |rise - fall| / mean = 31.9%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.00113 | 0.002554 | 0.005771 | 0.01304 | 0.02947 | 0.0666 |
|---|---|---|---|---|---|---|---|
| 0.01 | 16.5 / 14.6 | 19.3 / 16.8 | 25.5 / 21.4 | 39.0 / 31.6 | 68.7 / 54.2 | 135.3 / 104.8 | 286.1 / 219.0 |
| 0.053 | 30.3 / 25.9 | 34.3 / 29.4 | 41.8 / 36.0 | 55.3 / 47.3 | 85.0 / 70.0 | 151.9 / 120.8 | 303.1 / 235.3 |
| 0.122 | 42.0 / 34.2 | 48.3 / 39.6 | 60.1 / 49.8 | 80.2 / 67.4 | 112.6 / 96.0 | 179.1 / 146.8 | 330.2 / 261.2 |
| 0.282 | 57.4 / 42.7 | 66.7 / 50.9 | 84.7 / 66.4 | 116.2 / 93.7 | 166.8 / 138.1 | 243.9 / 206.7 | 393.6 / 322.5 |
| 0.493 | 71.1 / 47.1 | 82.8 / 57.7 | 105.6 / 77.9 | 146.8 / 113.8 | 214.8 / 172.9 | 319.0 / 264.9 | 479.1 / 403.9 |

**ss**

| slew \ load | 0.0005 | 0.00113 | 0.002554 | 0.005771 | 0.01304 | 0.02947 | 0.0666 |
|---|---|---|---|---|---|---|---|
| 0.01 | 21.4 / 21.5 | 25.0 / 24.8 | 32.8 / 31.8 | 49.8 / 47.2 | 87.6 / 81.4 | 172.8 / 158.2 | 365.1 / 331.7 |
| 0.053 | 37.4 / 37.5 | 41.8 / 41.4 | 49.7 / 48.8 | 66.8 / 64.5 | 104.9 / 99.1 | 190.2 / 176.2 | 382.8 / 349.8 |
| 0.122 | 52.5 / 54.8 | 59.6 / 61.0 | 72.7 / 72.7 | 94.9 / 93.0 | 133.3 / 128.2 | 218.6 / 205.3 | 411.5 / 379.1 |
| 0.282 | 69.9 / 80.1 | 81.4 / 89.9 | 102.9 / 108.4 | 139.4 / 140.6 | 196.3 / 192.2 | 285.5 / 274.0 | 477.8 / 447.4 |
| 0.493 | 81.4 / 102.9 | 96.6 / 116.1 | 125.6 / 141.1 | 175.8 / 184.7 | 255.0 / 254.9 | 372.1 / 361.9 | 566.1 / 538.4 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.005771 pF: rise 8.52 fJ, fall -1.74 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.0002207 | 0.5583 | 0.5583 (when A) |
| ss | 0.00669 | 2.867 | 2.867 (when A) |
