# inv_24

`sky130_belt_sc_18t__inv_24`: Y = (!A). Spec (`cells/belt_18t.prs`): `A<216> -> Y-{18} ; ~A<648> -> Y+{18}`

![layout of inv_24](inv_24.png)

Area 53.49 um2 (8.74 x 6.12 um, 19 sites of belt_18t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 85.54 / 85.51 | 84.22 / 84.32 |
| Y | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | inv_24 | 77.4 | 76.9 | 78.0 | 76.8 | 73.2 | 637.4 | 85.34 | 73.5 |
| tt | hd:inv_16 | 95.9 | 110.5 | 81.3 | 125.6 | 64.9 | 285.8 | 37.98 | - |
| ss | inv_24 | 111.3 | 107.7 | 114.9 | 102.6 | 108.6 | 501.0 | 84.33 | 105.4 |
| ss | hd:inv_16 | 142.4 | 157.0 | 127.9 | 172.4 | 91.5 | 223.1 | 37.15 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 48.60 / 16.20 um = **3.00** (devices on Y in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 78.0 / 76.9 = **1.01** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 1200 fF): tpLH / tpHL 182.3 / 196.8 ps, skew |tpLH - tpHL| / tp = 7.7%; rise / fall 203.4 / 198.8 ps, |rise - fall| / mean = 2.3%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.002048 | 0.008387 | 0.03435 | 0.1407 | 0.5762 | 2.36 |
|---|---|---|---|---|---|---|---|
| 0.01 | 10.5 / 12.3 | 10.7 / 12.5 | 11.5 / 13.5 | 14.8 / 17.2 | 27.4 / 31.3 | 76.7 / 85.8 | 276.7 / 306.7 |
| 0.053 | 19.6 / 21.3 | 20.1 / 21.8 | 21.9 / 23.6 | 28.1 / 29.6 | 44.4 / 46.5 | 93.6 / 101.5 | 294.3 / 322.8 |
| 0.122 | 25.5 / 27.1 | 26.2 / 27.8 | 29.0 / 30.5 | 38.6 / 39.9 | 64.5 / 66.0 | 121.5 / 127.3 | 321.7 / 348.8 |
| 0.282 | 32.7 / 32.6 | 33.7 / 33.6 | 37.8 / 37.7 | 51.8 / 51.8 | 91.5 / 91.7 | 179.7 / 183.1 | 385.9 / 409.7 |
| 0.493 | 38.4 / 35.3 | 39.6 / 36.7 | 44.7 / 41.9 | 62.3 / 60.1 | 113.5 / 111.7 | 232.5 / 233.5 | 472.3 / 491.1 |

**ss**

| slew \ load | 0.0005 | 0.002048 | 0.008387 | 0.03435 | 0.1407 | 0.5762 | 2.36 |
|---|---|---|---|---|---|---|---|
| 0.01 | 13.2 / 17.8 | 13.4 / 18.1 | 14.6 / 19.6 | 18.8 / 25.3 | 34.8 / 46.4 | 97.7 / 128.2 | 354.4 / 460.6 |
| 0.053 | 25.3 / 32.0 | 25.8 / 32.5 | 27.8 / 34.5 | 34.6 / 41.3 | 52.4 / 62.9 | 115.5 / 145.7 | 372.4 / 478.8 |
| 0.122 | 33.1 / 46.0 | 34.0 / 46.8 | 37.3 / 49.9 | 48.4 / 60.8 | 77.3 / 90.8 | 144.5 / 174.5 | 401.4 / 507.9 |
| 0.282 | 39.6 / 66.3 | 41.0 / 67.6 | 46.2 / 72.7 | 64.0 / 89.8 | 111.6 / 137.4 | 210.8 / 243.1 | 468.8 / 576.4 |
| 0.493 | 41.3 / 85.2 | 43.0 / 86.9 | 49.8 / 93.6 | 73.4 / 116.6 | 138.2 / 180.7 | 276.5 / 323.9 | 558.4 / 667.1 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.03435 pF: rise 238.19 fJ, fall -96.64 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.005973 | 14.34 | 14.34 (when A) |
| ss | 0.08711 | 64.25 | 64.25 (when A) |
