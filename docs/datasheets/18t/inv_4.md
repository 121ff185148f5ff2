# inv_4

`sky130_belt_sc_18t__inv_4`: Y = (!A). Spec (`cells/belt_18t.prs`): `A<36> -> Y-{2} ; ~A<72> -> Y+{2}`

![layout of inv_4](inv_4.png)

Area 11.26 um2 (1.84 x 6.12 um, 4 sites of belt_18t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 11.04 / 11.04 | 10.84 / 10.86 |
| Y | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | inv_4 | 72.9 | 75.8 | 70.0 | 83.7 | 59.9 | 82.3 | 11.02 | 69.9 |
| tt | hd:inv_4 | 97.0 | 111.8 | 82.2 | 127.0 | 65.7 | 72.3 | 9.61 | - |
| ss | inv_4 | 102.7 | 102.6 | 102.9 | 109.6 | 85.4 | 64.6 | 10.85 | 97.6 |
| ss | hd:inv_4 | 144.2 | 159.0 | 129.4 | 174.3 | 92.6 | 56.4 | 9.40 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 5.40 / 2.70 um = **2.00** (devices on Y in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 70.0 / 75.8 = **0.92** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 40 fF): tpLH / tpHL 89.2 / 72.7 ps, skew |tpLH - tpHL| / tp = 20.4%; rise / fall 72.2 / 51.0 ps, |rise - fall| / mean = 34.4%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001419 | 0.004026 | 0.01142 | 0.03242 | 0.09198 | 0.261 |
|---|---|---|---|---|---|---|---|
| 0.01 | 12.0 / 10.6 | 13.1 / 11.4 | 16.1 / 13.6 | 24.2 / 19.4 | 46.0 / 34.9 | 106.4 / 78.2 | 277.1 / 200.6 |
| 0.053 | 23.1 / 18.0 | 25.2 / 19.8 | 30.1 / 24.0 | 40.6 / 33.0 | 62.4 / 50.4 | 123.0 / 93.9 | 294.5 / 216.3 |
| 0.122 | 31.5 / 21.7 | 34.7 / 24.3 | 42.4 / 30.8 | 58.8 / 44.9 | 89.6 / 71.7 | 150.6 / 119.5 | 321.8 / 242.1 |
| 0.282 | 44.0 / 22.9 | 48.4 / 26.9 | 59.5 / 36.6 | 84.2 / 58.0 | 132.3 / 99.2 | 215.4 / 172.0 | 385.9 / 302.2 |
| 0.493 | 56.5 / 19.9 | 62.0 / 25.0 | 75.7 / 37.7 | 106.8 / 65.5 | 169.9 / 119.9 | 282.2 / 216.9 | 472.6 / 380.9 |

**ss**

| slew \ load | 0.0005 | 0.001419 | 0.004026 | 0.01142 | 0.03242 | 0.09198 | 0.261 |
|---|---|---|---|---|---|---|---|
| 0.01 | 15.3 / 14.8 | 16.7 / 15.9 | 20.6 / 19.1 | 30.9 / 27.6 | 58.6 / 50.4 | 135.8 / 114.0 | 354.9 / 293.9 |
| 0.053 | 29.2 / 27.7 | 31.4 / 29.6 | 36.8 / 34.4 | 48.1 / 44.5 | 75.8 / 67.7 | 153.5 / 131.6 | 372.8 / 311.9 |
| 0.122 | 39.8 / 39.0 | 43.4 / 42.1 | 52.3 / 49.6 | 70.9 / 65.8 | 104.9 / 96.2 | 182.2 / 160.3 | 401.7 / 340.3 |
| 0.282 | 51.8 / 54.4 | 57.6 / 59.1 | 71.6 / 71.1 | 101.8 / 96.7 | 157.4 / 144.9 | 250.2 / 228.1 | 468.9 / 408.1 |
| 0.493 | 60.3 / 67.0 | 67.7 / 73.4 | 86.1 / 89.4 | 126.5 / 123.9 | 203.0 / 189.4 | 331.1 / 301.9 | 558.5 / 497.7 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.01142 pF: rise 29.37 fJ, fall -10.38 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.001514 | 1.593 | 1.593 (when A) |
| ss | 0.01929 | 7.138 | 7.138 (when A) |
