# inv_hvt_2

`sky130_belt_sc_16t__inv_hvt_2`: Y = (!A). Spec (`cells/belt.prs`): `A<18> -> Y- ; ~A<27,hvt> -> Y+`

![layout of inv_hvt_2](inv_hvt_2.png)

Area 7.507 um2 (1.38 x 5.44 um, 3 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 4.64 / 4.65 | 4.53 / 4.54 |
| Y | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | inv_hvt_2 | 90.4 | 106.5 | 74.3 | 121.3 | 59.5 | 36.1 | 4.65 | 90.9 |
| tt | hd:inv_2 | 94.9 | 110.0 | 79.8 | 123.1 | 63.9 | 35.3 | 4.70 | - |
| ss | inv_hvt_2 | 130.5 | 146.2 | 114.8 | 162.8 | 82.3 | 28.3 | 4.54 | 128.7 |
| ss | hd:inv_2 | 141.1 | 156.5 | 125.7 | 168.6 | 90.3 | 27.6 | 4.60 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 2.02 / 1.35 um = **1.50** (devices on Y in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 74.3 / 106.5 = **0.70** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 20 fF): tpLH / tpHL 134.3 / 73.2 ps, skew |tpLH - tpHL| / tp = 58.8%; rise / fall 115.4 / 52.1 ps, |rise - fall| / mean = 75.6%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001053 | 0.002216 | 0.004664 | 0.009817 | 0.02067 | 0.0435 |
|---|---|---|---|---|---|---|---|
| 0.01 | 21.6 / 11.6 | 23.8 / 12.5 | 28.4 / 14.3 | 37.8 / 18.0 | 56.9 / 25.6 | 96.3 / 41.4 | 178.5 / 74.5 |
| 0.053 | 40.7 / 20.6 | 43.1 / 22.4 | 47.6 / 25.8 | 56.6 / 31.7 | 75.5 / 41.2 | 115.1 / 57.2 | 197.7 / 90.3 |
| 0.122 | 63.6 / 25.1 | 67.5 / 28.0 | 74.8 / 33.4 | 87.4 / 42.7 | 107.9 / 57.8 | 147.1 / 81.0 | 229.8 / 116.3 |
| 0.282 | 102.2 / 24.8 | 108.5 / 29.4 | 120.2 / 37.9 | 140.4 / 52.8 | 172.9 / 76.9 | 222.5 / 113.5 | 305.2 / 167.4 |
| 0.493 | 142.1 / 16.1 | 150.6 / 22.4 | 166.6 / 34.1 | 194.4 / 54.5 | 239.1 / 87.3 | 306.6 / 137.3 | 405.4 / 210.4 |

**ss**

| slew \ load | 0.0005 | 0.001053 | 0.002216 | 0.004664 | 0.009817 | 0.02067 | 0.0435 |
|---|---|---|---|---|---|---|---|
| 0.01 | 29.6 / 16.2 | 32.5 / 17.5 | 38.6 / 20.2 | 51.1 / 25.5 | 76.5 / 36.7 | 129.2 / 59.8 | 239.4 / 108.5 |
| 0.053 | 49.5 / 30.8 | 52.3 / 32.8 | 58.3 / 36.5 | 70.6 / 43.0 | 96.2 / 54.4 | 149.4 / 77.7 | 260.6 / 126.4 |
| 0.122 | 79.3 / 43.7 | 83.5 / 46.9 | 91.4 / 53.0 | 104.9 / 63.6 | 130.1 / 80.7 | 183.2 / 106.8 | 294.6 / 155.6 |
| 0.282 | 128.7 / 59.4 | 135.8 / 64.7 | 149.0 / 74.7 | 171.7 / 92.0 | 207.8 / 119.8 | 263.4 / 161.8 | 373.9 / 223.0 |
| 0.493 | 177.9 / 68.5 | 188.2 / 76.1 | 207.1 / 90.3 | 239.4 / 114.6 | 290.4 / 153.3 | 365.9 / 211.4 | 480.5 / 295.2 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.004664 pF: rise 12.53 fJ, fall -2.17 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.0007587 | 0.002233 | 0.002233 (when A) |
| ss | 0.01231 | 0.006127 | 0.01231 (when !A) |
