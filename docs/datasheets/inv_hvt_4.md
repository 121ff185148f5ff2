# inv_hvt_4

`sky130_belt_sc_16t__inv_hvt_4`: Y = (!A). Spec (`cells/belt.prs`): `A<36> -> Y-{2} ; ~A<54,hvt> -> Y+{2}`

![layout of inv_hvt_4](inv_hvt_4.png)

Area 10.01 um2 (1.84 x 5.44 um, 4 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 9.20 / 9.20 | 8.97 / 8.98 |
| Y | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | inv_hvt_4 | 87.0 | 102.7 | 71.3 | 115.8 | 56.7 | 69.0 | 9.21 | 87.1 |
| tt | hd:inv_4 | 97.0 | 111.8 | 82.2 | 127.0 | 65.7 | 72.3 | 9.61 | - |
| ss | inv_hvt_4 | 124.9 | 139.4 | 110.3 | 154.2 | 77.6 | 53.8 | 8.99 | 122.6 |
| ss | hd:inv_4 | 144.2 | 159.0 | 129.4 | 174.3 | 92.6 | 56.4 | 9.40 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 4.05 / 2.70 um = **1.50** (devices on Y in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 71.3 / 102.7 = **0.69** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 40 fF): tpLH / tpHL 131.5 / 71.9 ps, skew |tpLH - tpHL| / tp = 58.6%; rise / fall 111.5 / 51.0 ps, |rise - fall| / mean = 74.4%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001185 | 0.002811 | 0.006663 | 0.0158 | 0.03745 | 0.0888 |
|---|---|---|---|---|---|---|---|
| 0.01 | 17.3 / 9.8 | 18.8 / 10.4 | 22.1 / 11.8 | 29.8 / 14.8 | 47.0 / 21.6 | 86.5 / 37.4 | 178.9 / 74.7 |
| 0.053 | 35.4 / 16.6 | 37.3 / 18.0 | 41.3 / 21.0 | 48.8 / 26.6 | 65.6 / 36.5 | 105.2 / 53.3 | 198.1 / 90.5 |
| 0.122 | 55.2 / 18.9 | 58.3 / 21.0 | 64.6 / 25.8 | 76.8 / 34.7 | 97.9 / 50.4 | 137.3 / 75.8 | 230.2 / 116.5 |
| 0.282 | 88.5 / 14.7 | 93.5 / 18.3 | 103.7 / 25.8 | 123.3 / 40.1 | 157.2 / 65.1 | 211.5 / 105.4 | 305.6 / 167.6 |
| 0.493 | 123.9 / 2.3 | 130.5 / 7.4 | 144.2 / 17.5 | 170.8 / 37.2 | 217.4 / 71.3 | 291.7 / 126.2 | 405.9 / 210.7 |

**ss**

| slew \ load | 0.0005 | 0.001185 | 0.002811 | 0.006663 | 0.0158 | 0.03745 | 0.0888 |
|---|---|---|---|---|---|---|---|
| 0.01 | 23.3 / 13.5 | 25.3 / 14.4 | 29.8 / 16.3 | 40.0 / 20.7 | 62.9 / 30.7 | 115.7 / 53.8 | 239.6 / 108.6 |
| 0.053 | 43.8 / 26.0 | 45.6 / 27.6 | 49.8 / 30.9 | 59.6 / 37.3 | 82.5 / 48.3 | 135.8 / 71.7 | 260.7 / 126.4 |
| 0.122 | 69.3 / 35.9 | 72.7 / 38.5 | 79.7 / 43.9 | 93.0 / 54.2 | 116.5 / 72.0 | 169.5 / 100.7 | 294.7 / 155.7 |
| 0.282 | 111.6 / 46.4 | 117.3 / 50.7 | 129.2 / 59.7 | 151.7 / 76.7 | 189.7 / 105.8 | 249.8 / 152.2 | 374.0 / 223.1 |
| 0.493 | 153.9 / 50.4 | 161.9 / 56.1 | 178.8 / 69.0 | 210.8 / 93.0 | 264.9 / 133.8 | 348.9 / 198.2 | 480.7 / 295.3 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.006663 pF: rise 22.19 fJ, fall -6.99 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.001514 | 0.004463 | 0.004463 (when A) |
| ss | 0.01929 | 0.00404 | 0.01929 (when !A) |
