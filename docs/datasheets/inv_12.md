# inv_12

`sky130_belt_sc_16t__inv_12`: Y = (!A). Spec (`cells/belt.prs`): `A<108> -> Y-{9} ; ~A<270> -> Y+{9}`

![layout of inv_12](inv_12.png)

Area 25.02 um2 (4.60 x 5.44 um, 10 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 38.17 / 38.19 | 37.61 / 37.63 |
| Y | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | inv_12 | 76.2 | 76.7 | 75.6 | 80.4 | 67.8 | 285.9 | 38.09 | 72.3 |
| tt | hd:inv_12 | 97.0 | 111.5 | 82.4 | 127.5 | 65.8 | 217.0 | 28.76 | - |
| ss | inv_12 | 109.2 | 106.4 | 112.0 | 107.1 | 100.3 | 224.7 | 37.65 | 103.4 |
| ss | hd:inv_12 | 144.1 | 158.6 | 129.7 | 175.1 | 92.7 | 169.4 | 28.14 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 20.25 / 8.10 um = **2.50** (devices on Y in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 75.6 / 76.7 = **0.99** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 600 fF): tpLH / tpHL 209.8 / 195.9 ps, skew |tpLH - tpHL| / tp = 6.9%; rise / fall 243.9 / 198.4 ps, |rise - fall| / mean = 20.5%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001771 | 0.00627 | 0.0222 | 0.07863 | 0.2784 | 0.986 |
|---|---|---|---|---|---|---|---|
| 0.01 | 11.2 / 11.7 | 11.6 / 12.1 | 13.0 / 13.4 | 17.8 / 17.9 | 33.7 / 32.6 | 87.8 / 82.4 | 278.8 / 257.6 |
| 0.053 | 21.2 / 20.4 | 22.1 / 21.2 | 24.8 / 23.7 | 32.6 / 30.9 | 50.4 / 48.0 | 104.6 / 98.2 | 295.8 / 273.7 |
| 0.122 | 28.1 / 25.6 | 29.3 / 26.8 | 33.6 / 30.8 | 45.8 / 41.9 | 73.8 / 68.5 | 132.3 / 124.3 | 322.6 / 299.8 |
| 0.282 | 37.1 / 30.2 | 38.9 / 32.0 | 45.0 / 37.8 | 62.9 / 54.7 | 106.4 / 95.4 | 193.6 / 179.3 | 387.4 / 361.0 |
| 0.493 | 45.1 / 31.4 | 47.3 / 33.7 | 54.9 / 41.3 | 77.4 / 63.0 | 133.8 / 116.3 | 251.6 / 228.3 | 473.5 / 442.5 |

**ss**

| slew \ load | 0.0005 | 0.001771 | 0.00627 | 0.0222 | 0.07863 | 0.2784 | 0.986 |
|---|---|---|---|---|---|---|---|
| 0.01 | 14.2 / 16.8 | 14.8 / 17.4 | 16.6 / 19.4 | 22.7 / 26.2 | 42.8 / 48.1 | 112.0 / 123.0 | 355.8 / 386.7 |
| 0.053 | 27.1 / 30.9 | 28.1 / 31.7 | 31.1 / 34.6 | 39.5 / 42.7 | 60.2 / 65.1 | 129.7 / 140.7 | 373.9 / 404.8 |
| 0.122 | 36.0 / 44.3 | 37.5 / 45.7 | 42.6 / 50.2 | 56.4 / 63.1 | 87.6 / 93.6 | 158.5 / 169.8 | 403.1 / 434.1 |
| 0.282 | 44.5 / 63.6 | 47.0 / 65.8 | 54.8 / 72.9 | 77.1 / 93.3 | 128.4 / 141.7 | 226.0 / 238.5 | 469.9 / 502.8 |
| 0.493 | 48.4 / 80.8 | 51.5 / 84.0 | 61.8 / 93.4 | 91.3 / 120.9 | 161.6 / 186.4 | 297.3 / 318.0 | 559.4 / 593.8 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.0222 pF: rise 105.18 fJ, fall -39.03 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.002988 | 6.41 | 6.41 (when A) |
| ss | 0.04544 | 29.54 | 29.54 (when A) |
