# inv_20

`sky130_belt_sc_18t__inv_20`: Y = (!A). Spec (`cells/belt_18t.prs`): `A<180> -> Y-{12} ; ~A<448> -> Y+{12}`

![layout of inv_20](inv_20.png)

Area 36.6 um2 (5.98 x 6.12 um, 13 sites of belt_18t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 62.62 / 62.60 | 61.57 / 61.65 |
| Y | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | inv_20 | 74.0 | 75.1 | 73.0 | 78.4 | 65.4 | 466.8 | 62.39 | 70.3 |
| tt | hd:inv_16 | 95.9 | 110.5 | 81.3 | 125.6 | 64.9 | 285.8 | 37.98 | - |
| ss | inv_20 | 105.5 | 103.5 | 107.6 | 104.2 | 95.6 | 366.5 | 61.64 | 99.7 |
| ss | hd:inv_16 | 142.4 | 157.0 | 127.9 | 172.4 | 91.5 | 223.1 | 37.15 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 33.60 / 13.50 um = **2.49** (devices on Y in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 73.0 / 75.1 = **0.97** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 1000 fF): tpLH / tpHL 210.4 / 192.7 ps, skew |tpLH - tpHL| / tp = 8.8%; rise / fall 244.3 / 194.5 ps, |rise - fall| / mean = 22.7%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001923 | 0.007399 | 0.02846 | 0.1095 | 0.4211 | 1.62 |
|---|---|---|---|---|---|---|---|
| 0.01 | 10.9 / 11.2 | 11.1 / 11.4 | 12.2 / 12.4 | 16.0 / 16.0 | 29.9 / 28.5 | 80.9 / 74.6 | 275.4 / 249.6 |
| 0.053 | 20.6 / 19.2 | 21.2 / 19.8 | 23.4 / 21.7 | 30.1 / 27.9 | 46.7 / 43.8 | 97.7 / 90.3 | 293.0 / 265.6 |
| 0.122 | 27.3 / 23.7 | 28.3 / 24.5 | 31.6 / 27.6 | 42.0 / 37.1 | 68.4 / 61.9 | 125.5 / 116.0 | 320.4 / 291.5 |
| 0.282 | 36.6 / 26.9 | 37.9 / 28.1 | 42.6 / 32.6 | 57.8 / 47.0 | 98.4 / 84.8 | 185.3 / 167.7 | 384.6 / 352.3 |
| 0.493 | 45.2 / 26.7 | 46.8 / 28.3 | 52.6 / 34.1 | 71.5 / 52.6 | 123.8 / 101.9 | 240.8 / 212.3 | 471.1 / 433.3 |

**ss**

| slew \ load | 0.0005 | 0.001923 | 0.007399 | 0.02846 | 0.1095 | 0.4211 | 1.62 |
|---|---|---|---|---|---|---|---|
| 0.01 | 13.7 / 15.9 | 14.1 / 16.3 | 15.5 / 17.7 | 20.5 / 23.1 | 38.0 / 41.7 | 103.2 / 110.2 | 352.9 / 371.2 |
| 0.053 | 26.4 / 29.4 | 27.1 / 30.0 | 29.4 / 32.2 | 36.7 / 39.2 | 55.4 / 58.6 | 120.9 / 127.7 | 370.8 / 389.3 |
| 0.122 | 35.1 / 42.0 | 36.2 / 42.9 | 40.0 / 46.4 | 52.1 / 57.4 | 81.7 / 85.8 | 149.8 / 156.7 | 399.8 / 418.4 |
| 0.282 | 43.6 / 59.6 | 45.2 / 61.1 | 51.3 / 66.7 | 70.6 / 84.1 | 119.1 / 129.3 | 216.9 / 224.9 | 467.2 / 486.7 |
| 0.493 | 47.8 / 75.3 | 50.0 / 77.3 | 57.9 / 84.8 | 83.2 / 108.2 | 149.2 / 169.2 | 285.3 / 298.7 | 556.8 / 577.4 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.02846 pF: rise 171.81 fJ, fall -66.55 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.00602 | 9.791 | 9.791 (when A) |
| ss | 0.07046 | 43.64 | 43.64 (when A) |
