# inv_1

`sky130_belt_sc_16t__inv_1`: Y = (!A). Spec (`cells/belt.prs`): `A<9> -> Y- ; ~A<18> -> Y+`

![layout of inv_1](inv_1.png)

Area 7.507 um2 (1.38 x 5.44 um, 3 sites of belt_16t).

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
| tt | inv_1 | 83.8 | 85.5 | 82.2 | 95.8 | 70.0 | 22.9 | 2.97 | 80.3 |
| tt | hd:inv_1 | 100.6 | 116.4 | 84.8 | 131.6 | 68.1 | 18.8 | 2.42 | - |
| ss | inv_1 | 120.8 | 118.3 | 123.4 | 127.0 | 102.8 | 18.1 | 2.93 | 114.0 |
| ss | hd:inv_1 | 150.4 | 167.2 | 133.6 | 181.7 | 97.2 | 14.8 | 2.37 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 1.35 / 0.68 um = **2.00** (devices on Y in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 82.2 / 85.5 = **0.96** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 10 fF): tpLH / tpHL 91.4 / 78.1 ps, skew |tpLH - tpHL| / tp = 15.7%; rise / fall 75.6 / 54.7 ps, |rise - fall| / mean = 31.9%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.00113 | 0.002554 | 0.005771 | 0.01304 | 0.02947 | 0.0666 |
|---|---|---|---|---|---|---|---|
| 0.01 | 16.5 / 14.6 | 19.3 / 16.8 | 25.5 / 21.5 | 39.0 / 31.6 | 68.7 / 54.2 | 135.4 / 104.8 | 286.2 / 219.0 |
| 0.053 | 30.3 / 25.9 | 34.3 / 29.4 | 41.9 / 36.0 | 55.3 / 47.3 | 85.1 / 70.0 | 152.0 / 120.8 | 303.1 / 235.1 |
| 0.122 | 42.0 / 34.2 | 48.3 / 39.6 | 60.1 / 49.8 | 80.2 / 67.5 | 112.6 / 96.0 | 179.1 / 146.9 | 329.8 / 261.1 |
| 0.282 | 57.4 / 42.8 | 66.8 / 50.9 | 84.7 / 66.4 | 116.2 / 93.7 | 166.8 / 138.1 | 243.9 / 206.7 | 393.8 / 322.4 |
| 0.493 | 71.2 / 47.2 | 82.9 / 57.7 | 105.7 / 78.0 | 146.8 / 113.8 | 214.8 / 172.9 | 319.0 / 264.9 | 479.3 / 403.9 |

**ss**

| slew \ load | 0.0005 | 0.00113 | 0.002554 | 0.005771 | 0.01304 | 0.02947 | 0.0666 |
|---|---|---|---|---|---|---|---|
| 0.01 | 21.4 / 21.6 | 25.0 / 24.8 | 32.8 / 31.9 | 49.8 / 47.2 | 87.7 / 81.4 | 172.7 / 158.2 | 365.2 / 331.5 |
| 0.053 | 37.4 / 37.5 | 41.8 / 41.4 | 49.7 / 48.8 | 66.8 / 64.5 | 104.9 / 99.1 | 190.2 / 176.2 | 382.6 / 349.6 |
| 0.122 | 52.5 / 54.8 | 59.6 / 61.0 | 72.7 / 72.7 | 94.9 / 93.0 | 133.3 / 128.2 | 218.6 / 205.4 | 411.6 / 378.9 |
| 0.282 | 70.0 / 80.1 | 81.4 / 89.9 | 102.9 / 108.5 | 139.4 / 140.6 | 196.3 / 192.2 | 285.5 / 274.0 | 477.9 / 447.4 |
| 0.493 | 81.5 / 102.9 | 96.7 / 116.1 | 125.7 / 141.1 | 175.9 / 184.7 | 255.0 / 254.9 | 372.1 / 361.9 | 566.0 / 538.4 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.005771 pF: rise 8.52 fJ, fall -1.73 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.0002207 | 0.5583 | 0.5583 (when A) |
| ss | 0.00669 | 2.867 | 2.867 (when A) |
