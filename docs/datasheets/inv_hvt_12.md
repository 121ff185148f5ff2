# inv_hvt_12

`sky130_belt_sc_16t__inv_hvt_12`: Y = (!A). Spec (`cells/belt.prs`): `A<108> -> Y-{6} ; ~A<164,hvt> -> Y+{6}`

![layout of inv_hvt_12](inv_hvt_12.png)

Area 17.52 um2 (3.22 x 5.44 um, 7 sites of belt_16t).

## Pins

| pin | direction | C tt rise / fall fF | C ss rise / fall fF |
|---|---|---|---|
| A | input | 27.41 / 27.42 | 26.73 / 26.75 |
| Y | output | - | - |
| VPWR, VGND | supply, ground (met1 rails) | | |
| VPB, VNB | nwell, pwell bias | | |

## FO4, ours beside the kit's nearest cell

Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench (`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output transition from the cell's own supply (load charging included).

Last column: the same FO4 read from our Liberty tables at the bench's measured input slew and 4 x Cin (bilinear, as STA does).

| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | Liberty FO4 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | inv_hvt_12 | 85.8 | 101.1 | 70.4 | 113.8 | 56.0 | 205.9 | 27.44 | 85.6 |
| tt | hd:inv_12 | 97.0 | 111.5 | 82.4 | 127.5 | 65.8 | 217.0 | 28.76 | - |
| ss | inv_hvt_12 | 123.1 | 137.3 | 108.8 | 151.5 | 76.7 | 160.5 | 26.77 | 120.8 |
| ss | hd:inv_12 | 144.1 | 158.6 | 129.7 | 175.1 | 92.7 | 169.4 | 28.14 | - |

## Balance and P/N

- P/N measured on the layout: output-stage Wp / Wn = 12.30 / 8.10 um = **1.52** (devices on Y in the extracted netlist).
- Delay ratio at FO4, tt: tpHL / tpLH = 70.4 / 101.1 = **0.70** (1 = balanced; < 1: the pull-down is faster).
- Rated-load bench (tt, 100 ps input ramp, 120 fF): tpLH / tpHL 130.5 / 71.9 ps, skew |tpLH - tpHL| / tp = 57.9%; rise / fall 110.1 / 51.0 ps, |rise - fall| / mean = 73.4%.
- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against the clock cells' 10% it would be not met.

## Delay tables (Liberty)

cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition in ns down, load in pF across; subset of the full table).

**tt**

| slew \ load | 0.0005 | 0.001427 | 0.004072 | 0.01162 | 0.03316 | 0.09462 | 0.27 |
|---|---|---|---|---|---|---|---|
| 0.01 | 16.5 / 9.6 | 17.1 / 9.8 | 18.9 / 10.6 | 24.0 / 12.6 | 37.7 / 18.1 | 75.0 / 33.1 | 178.9 / 75.5 |
| 0.053 | 34.2 / 15.9 | 35.1 / 16.5 | 37.5 / 18.3 | 43.3 / 22.7 | 56.5 / 31.8 | 93.6 / 48.9 | 198.1 / 91.4 |
| 0.122 | 53.3 / 17.6 | 54.7 / 18.7 | 58.6 / 21.6 | 67.9 / 28.4 | 87.3 / 42.9 | 125.8 / 69.8 | 230.2 / 117.3 |
| 0.282 | 85.4 / 12.8 | 87.8 / 14.5 | 94.0 / 19.1 | 109.0 / 30.1 | 140.3 / 53.1 | 197.6 / 95.8 | 305.6 / 168.8 |
| 0.493 | 119.8 / -0.2 | 122.8 / 2.1 | 131.3 / 8.4 | 151.3 / 23.4 | 194.2 / 55.0 | 272.9 / 113.2 | 405.9 / 212.3 |

**ss**

| slew \ load | 0.0005 | 0.001427 | 0.004072 | 0.01162 | 0.03316 | 0.09462 | 0.27 |
|---|---|---|---|---|---|---|---|
| 0.01 | 22.1 / 13.1 | 23.0 / 13.5 | 25.5 / 14.6 | 32.3 / 17.6 | 50.5 / 25.6 | 100.2 / 47.5 | 239.5 / 109.8 |
| 0.053 | 42.5 / 25.2 | 43.4 / 25.9 | 45.8 / 28.0 | 52.2 / 32.8 | 70.1 / 43.0 | 120.2 / 65.4 | 260.6 / 127.7 |
| 0.122 | 67.2 / 34.5 | 68.7 / 35.8 | 73.1 / 39.1 | 83.3 / 47.0 | 104.3 / 63.5 | 154.0 / 93.9 | 294.7 / 156.9 |
| 0.282 | 108.0 / 44.1 | 110.7 / 46.2 | 118.0 / 51.8 | 135.3 / 64.8 | 170.8 / 91.8 | 234.3 / 141.2 | 374.0 / 224.5 |
| 0.493 | 148.6 / 46.9 | 152.6 / 49.9 | 162.7 / 57.5 | 187.4 / 76.2 | 238.1 / 114.4 | 327.6 / 183.0 | 480.7 / 297.2 |

## Energy

Liberty internal energy at tt, 0.122 ns, 0.01162 pF: rise 66.33 fJ, fall -21.82 fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.

## Leakage

VPWR power at the DC point per input state, from the Liberty `leakage_power` groups (nW); the worst state is named.

| corner | when !A | when A | worst |
|---|---|---|---|
| tt | 0.004543 | 0.01332 | 0.01332 (when A) |
| ss | 0.05787 | 0.01219 | 0.05787 (when !A) |
