# inv_4

`sky130_belt_sc_16t__inv_4`: Y = (!A). Spec (`cells/belt.prs`): `A<36> -> Y-{2} ; ~A<54> -> Y+{2}`

![layout of inv_4](inv_4.png)

Area 10.01 um2 (1.84 x 5.44 um, 4 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 9.48 / 9.49 | 9.32 / 9.32 |
| Y | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | inv_4 | 73.9 | 79.0 | 68.8 | 94.3 | 56.7 | 70.8 | 9.48 | 72.0 |
| tt | hd:inv_4 | 97.0 | 111.8 | 82.2 | 127.0 | 65.7 | 72.3 | 9.61 | - |
| ss | inv_4 | 103.8 | 104.9 | 102.6 | 121.8 | 78.9 | 55.5 | 9.32 | 99.3 |
| ss | hd:inv_4 | 144.2 | 159.0 | 129.4 | 174.3 | 92.6 | 56.4 | 9.40 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 4.05 / 2.70 um = **1.50** (devices on Y in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 68.8 / 79.0 = **0.87** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 40 fF): tpLH / tpHL 103.7 / 71.8 ps, skew |tpLH - tpHL| / tp = 36.3%; rise / fall 90.1 / 51.0 ps, |rise - fall| / mean = 55.5%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001355 | 0.003672 | 0.00995 | 0.02696 | 0.07307 | 0.198 |
|---|---|---|---|---|---|---|---|
| 0.01 | 13.3 / 9.8 | 14.6 / 10.5 | 18.1 / 12.4 | 27.3 / 17.3 | 51.0 / 29.8 | 113.5 / 63.3 | 282.2 / 153.8 |
| 0.053 | 25.5 / 16.4 | 27.8 / 18.1 | 33.1 / 22.2 | 43.9 / 30.4 | 67.1 / 45.6 | 129.8 / 79.1 | 299.0 / 169.7 |
| 0.122 | 35.2 / 19.1 | 38.8 / 21.8 | 47.0 / 28.0 | 63.9 / 40.9 | 94.8 / 64.6 | 157.2 / 105.1 | 325.6 / 195.3 |
| 0.282 | 50.3 / 18.4 | 55.2 / 22.5 | 67.0 / 31.9 | 92.5 / 51.6 | 140.6 / 88.3 | 222.4 / 151.3 | 390.2 / 255.9 |
| 0.493 | 66.1 / 12.8 | 72.2 / 17.9 | 86.7 / 30.4 | 118.6 / 56.3 | 181.6 / 104.8 | 291.8 / 189.2 | 476.7 / 328.3 |

**ss**

| slew \ load | 0.0005 | 0.001355 | 0.003672 | 0.00995 | 0.02696 | 0.07307 | 0.198 |
|---|---|---|---|---|---|---|---|
| 0.01 | 17.1 / 13.4 | 18.8 / 14.5 | 23.4 / 17.3 | 35.1 / 24.4 | 65.1 / 42.9 | 144.9 / 92.0 | 360.3 / 224.8 |
| 0.053 | 31.8 / 25.7 | 34.3 / 27.6 | 40.1 / 32.2 | 51.9 / 41.5 | 81.9 / 60.4 | 162.2 / 109.8 | 378.0 / 243.0 |
| 0.122 | 44.0 / 35.9 | 48.0 / 39.0 | 57.4 / 46.3 | 76.5 / 61.2 | 110.7 / 88.1 | 190.6 / 138.8 | 406.9 / 271.6 |
| 0.282 | 58.7 / 49.1 | 65.1 / 54.0 | 80.0 / 65.5 | 110.8 / 89.2 | 166.2 / 132.3 | 258.2 / 204.5 | 473.5 / 339.5 |
| 0.493 | 70.4 / 58.9 | 78.5 / 65.7 | 97.9 / 81.2 | 139.1 / 113.1 | 215.2 / 172.0 | 340.9 / 270.3 | 562.6 / 429.7 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.00995 pF: rise 24.40 fJ, fall -7.82 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.001514 | 1.342 | 1.342 (when A) |
| ss | 0.01929 | 6.303 | 6.303 (when A) |
