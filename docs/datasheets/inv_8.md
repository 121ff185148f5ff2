# inv_8

`sky130_belt_sc_16t__inv_8`: Y = (!A). Spec (`cells/belt.prs`): `A<72> -> Y-{6} ; ~A<180> -> Y+{6}`

![layout of inv_8](inv_8.png)

Area 17.52 um2 (3.22 x 5.44 um, 7 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 25.43 / 25.45 | 25.06 / 25.07 |
| Y | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | inv_8 | 75.9 | 76.4 | 75.3 | 79.9 | 67.7 | 189.7 | 25.37 | 72.0 |
| tt | hd:inv_8 | 97.0 | 111.6 | 82.4 | 127.5 | 65.8 | 144.7 | 19.16 | - |
| ss | inv_8 | 108.7 | 105.9 | 111.4 | 106.4 | 99.9 | 149.0 | 25.08 | 103.1 |
| ss | hd:inv_8 | 144.1 | 158.6 | 129.6 | 175.1 | 92.7 | 112.9 | 18.75 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 13.50 / 5.40 um = **2.50** (devices on Y in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 75.3 / 76.4 = **0.99** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 400 fF): tpLH / tpHL 209.6 / 195.7 ps, skew |tpLH - tpHL| / tp = 6.9%; rise / fall 243.6 / 198.2 ps, |rise - fall| / mean = 20.5%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001655 | 0.005479 | 0.01814 | 0.06004 | 0.1988 | 0.658 |
|---|---|---|---|---|---|---|---|
| 0.01 | 11.1 / 11.5 | 11.6 / 12.1 | 13.4 / 13.8 | 19.1 / 19.0 | 36.6 / 35.2 | 93.0 / 87.1 | 278.8 / 257.6 |
| 0.053 | 20.9 / 20.1 | 22.0 / 21.1 | 25.5 / 24.3 | 34.3 / 32.5 | 53.3 / 50.7 | 109.6 / 102.9 | 295.9 / 273.7 |
| 0.122 | 27.6 / 25.1 | 29.3 / 26.8 | 34.7 / 31.7 | 48.5 / 44.5 | 77.8 / 72.4 | 137.3 / 129.0 | 322.6 / 299.8 |
| 0.282 | 36.4 / 29.5 | 39.0 / 32.0 | 46.6 / 39.2 | 67.1 / 58.5 | 112.9 / 101.5 | 199.8 / 185.4 | 387.5 / 361.0 |
| 0.493 | 44.3 / 30.5 | 47.3 / 33.7 | 56.9 / 43.2 | 82.7 / 68.1 | 142.4 / 124.4 | 260.1 / 236.5 | 473.6 / 442.6 |

**ss**

| slew \ load | 0.0005 | 0.001655 | 0.005479 | 0.01814 | 0.06004 | 0.1988 | 0.658 |
|---|---|---|---|---|---|---|---|
| 0.01 | 14.0 / 16.5 | 14.7 / 17.4 | 17.0 / 19.9 | 24.3 / 27.9 | 46.5 / 52.1 | 118.6 / 130.0 | 355.8 / 386.8 |
| 0.053 | 26.7 / 30.4 | 28.0 / 31.6 | 31.8 / 35.2 | 41.4 / 44.5 | 63.9 / 69.2 | 136.2 / 147.8 | 374.0 / 404.9 |
| 0.122 | 35.3 / 43.6 | 37.4 / 45.5 | 43.8 / 51.2 | 59.5 / 66.0 | 92.1 / 98.0 | 165.0 / 176.9 | 403.1 / 434.1 |
| 0.282 | 43.5 / 62.5 | 46.8 / 65.6 | 56.7 / 74.5 | 82.1 / 97.9 | 135.8 / 148.8 | 232.8 / 245.6 | 470.0 / 502.8 |
| 0.493 | 47.0 / 79.4 | 51.3 / 83.8 | 64.3 / 95.7 | 98.1 / 127.1 | 171.7 / 196.0 | 306.9 / 327.4 | 559.4 / 593.9 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.01814 pF: rise 69.39 fJ, fall -26.83 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.001991 | 4.273 | 4.273 (when A) |
| ss | 0.02904 | 19.69 | 19.69 (when A) |
