# inv_16

`sky130_belt_sc_16t__inv_16`: Y = (!A). Spec (`cells/belt.prs`): `A<144> -> Y-{12} ; ~A<360> -> Y+{12}`

![layout of inv_16](inv_16.png)

Area 32.53 um2 (5.98 x 5.44 um, 13 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 50.82 / 50.85 | 50.07 / 50.10 |
| Y | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | inv_16 | 75.8 | 76.3 | 75.3 | 79.9 | 67.7 | 379.1 | 50.69 | 71.8 |
| tt | hd:inv_16 | 95.9 | 110.5 | 81.3 | 125.6 | 64.9 | 285.8 | 37.98 | - |
| ss | inv_16 | 108.6 | 105.8 | 111.3 | 106.4 | 99.8 | 297.7 | 50.11 | 102.7 |
| ss | hd:inv_16 | 142.5 | 157.0 | 127.9 | 172.4 | 91.5 | 223.1 | 37.15 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 27.00 / 10.80 um = **2.50** (devices on Y in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 75.3 / 76.3 = **0.99** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 800 fF): tpLH / tpHL 209.6 / 195.7 ps, skew |tpLH - tpHL| / tp = 6.9%; rise / fall 243.6 / 198.2 ps, |rise - fall| / mean = 20.5%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001856 | 0.006893 | 0.02559 | 0.09502 | 0.3528 | 1.31 |
|---|---|---|---|---|---|---|---|
| 0.01 | 10.9 / 11.4 | 11.3 / 11.7 | 12.5 / 12.9 | 16.7 / 16.9 | 31.5 / 30.5 | 84.0 / 78.7 | 277.6 / 256.5 |
| 0.053 | 20.6 / 19.8 | 21.3 / 20.4 | 23.8 / 22.7 | 31.0 / 29.4 | 48.2 / 45.9 | 100.7 / 94.6 | 294.7 / 272.6 |
| 0.122 | 27.1 / 24.7 | 28.2 / 25.8 | 31.9 / 29.2 | 43.2 / 39.5 | 70.5 / 65.3 | 128.3 / 120.7 | 321.4 / 298.7 |
| 0.282 | 35.8 / 28.9 | 37.3 / 30.4 | 42.6 / 35.5 | 59.1 / 51.0 | 101.3 / 90.5 | 188.6 / 174.5 | 386.3 / 359.9 |
| 0.493 | 43.5 / 29.8 | 45.3 / 31.7 | 52.0 / 38.3 | 72.6 / 58.4 | 126.9 / 109.9 | 244.8 / 221.9 | 472.3 / 441.5 |

**ss**

| slew \ load | 0.0005 | 0.001856 | 0.006893 | 0.02559 | 0.09502 | 0.3528 | 1.31 |
|---|---|---|---|---|---|---|---|
| 0.01 | 13.8 / 16.4 | 14.2 / 16.8 | 15.8 / 18.6 | 21.3 / 24.6 | 39.9 / 45.0 | 106.9 / 117.5 | 354.2 / 385.1 |
| 0.053 | 26.4 / 30.1 | 27.2 / 30.9 | 29.9 / 33.4 | 37.7 / 40.9 | 57.3 / 61.9 | 124.5 / 135.2 | 372.5 / 403.2 |
| 0.122 | 34.8 / 43.2 | 36.1 / 44.3 | 40.5 / 48.3 | 53.5 / 60.3 | 84.0 / 89.9 | 153.4 / 164.3 | 401.6 / 432.5 |
| 0.282 | 42.8 / 61.8 | 44.8 / 63.6 | 51.6 / 69.8 | 72.3 / 88.9 | 122.4 / 135.9 | 220.5 / 233.0 | 468.4 / 501.1 |
| 0.493 | 46.0 / 78.5 | 48.6 / 81.0 | 57.6 / 89.4 | 85.0 / 114.8 | 153.2 / 178.4 | 289.9 / 310.5 | 557.9 / 592.2 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.02559 pF: rise 138.98 fJ, fall -54.08 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.003982 | 8.546 | 8.546 (when A) |
| ss | 0.05807 | 39.38 | 39.38 (when A) |
