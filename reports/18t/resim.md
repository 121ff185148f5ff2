# Liberty arcs re-simulated

Command: `belt resim` (belt/resim.py, using belt.liberty `check_points` and `resimulate`). For each corner of `lib/*.lib`, the library is rebuilt and C-extracted as for the Liberty, and one fresh ngspice session (no cache) simulates every cell's arc at two points: an inner table point (`table`) and the middle of a table square (`interpolated`, bilinear as STA; the slowest-slew row is left out, see `check_points`). Each of the cell's six tables (cell_rise, cell_fall, rise/fall transition, rise/fall internal power) is read at that point and compared with the simulation: err = (table - simulated) / max(|simulated|, base), base 20 ps for delays and transitions and 3 fJ for energies (near zero a relative error says nothing: 10 % of the base is the 2 ps / 0.3 fJ floor of `belt remeasure`). Each point's window is twice the settling allowance of the table's own delay and transition there, with a 5 ps maximum step. Units ns and pJ. All rows: `reports/resim.csv`.

| corner | check | arcs | within 10% | worst |err| | worst arc |
|---|---|---|---|---|---|
| tt_025C_1v80 | table | 228 | 228 | 1.5 % | clkinv_20 A fall_power |
| tt_025C_1v80 | interpolated | 114 | 113 | 11.3 % | clkinv_20 A fall_power |
| tt_100C_1v80 | table | 228 | 228 | 7.4 % | clkinv_20 A fall_power |
| tt_100C_1v80 | interpolated | 114 | 113 | 10.0 % | clkinv_20 A fall_power |
| ss_100C_1v40 | table | 228 | 228 | 2.7 % | buf_24 A rise_power |
| ss_100C_1v40 | interpolated | 114 | 114 | 5.1 % | inv_32 A fall_transition |
| ss_100C_1v60 | table | 228 | 228 | 1.0 % | clkinv_20 A rise_power |
| ss_100C_1v60 | interpolated | 114 | 114 | 5.4 % | clkinv_32 A rise_transition |
| ss_n40C_1v28 | table | 228 | 228 | 2.2 % | clkinv_20 A fall_power |
| ss_n40C_1v28 | interpolated | 114 | 114 | 4.4 % | inv_32 A fall_transition |
| ss_n40C_1v35 | table | 228 | 228 | 7.1 % | inv_32 A fall_power |
| ss_n40C_1v35 | interpolated | 114 | 114 | 5.0 % | inv_32 A fall_transition |
| ss_n40C_1v40 | table | 228 | 228 | 2.1 % | inv_20 A fall_power |
| ss_n40C_1v40 | interpolated | 114 | 114 | 5.0 % | inv_32 A fall_transition |
| ss_n40C_1v44 | table | 228 | 228 | 2.0 % | inv_20 A fall_power |
| ss_n40C_1v44 | interpolated | 114 | 114 | 4.9 % | inv_32 A fall_transition |
| ss_n40C_1v60 | table | 228 | 228 | 3.1 % | clkinv_20 A fall_power |
| ss_n40C_1v60 | interpolated | 114 | 114 | 4.4 % | inv_32 A rise_transition |
| ss_n40C_1v76 | table | 228 | 228 | 4.5 % | clkinv_20 A fall_power |
| ss_n40C_1v76 | interpolated | 114 | 114 | 4.5 % | buf_20 A fall_transition |
| ff_100C_1v65 | table | 228 | 228 | 4.5 % | clkinv_20 A fall_power |
| ff_100C_1v65 | interpolated | 114 | 114 | 8.2 % | clkinv_20 A fall_power |
| ff_100C_1v95 | table | 228 | 228 | 1.2 % | inv_4 A fall_power |
| ff_100C_1v95 | interpolated | 114 | 114 | 9.8 % | inv_32 A fall_power |
| ff_n40C_1v56 | table | 228 | 228 | 4.1 % | clkinv_20 A fall_power |
| ff_n40C_1v56 | interpolated | 114 | 114 | 5.7 % | clkinv_32 A rise_transition |
| ff_n40C_1v65 | table | 228 | 228 | 1.4 % | clkinv_20 A rise_power |
| ff_n40C_1v65 | interpolated | 114 | 114 | 5.4 % | clkinv_32 A rise_transition |
| ff_n40C_1v76 | table | 228 | 228 | 0.6 % | buf_2 A rise_transition |
| ff_n40C_1v76 | interpolated | 114 | 114 | 8.8 % | clkinv_20 A fall_power |
| ff_n40C_1v95 | table | 228 | 228 | 1.0 % | clkinv_24 A rise_power |
| ff_n40C_1v95 | interpolated | 114 | 113 | 22.9 % | clkinv_20 A fall_power |

## Beyond 10%

| corner | check | cell | kind | slew ns | load pF | table | simulated | err |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | interpolated | clkinv_20 A | fall_power | 0.572 | 0.0778 | -0.03594 | -0.04052 | +11.3 % |
| tt_100C_1v80 | interpolated | clkinv_20 A | fall_power | 0.572 | 0.0778 | 0.05902 | 0.05366 | +10.0 % |
| ff_n40C_1v95 | interpolated | clkinv_20 A | fall_power | 0.572 | 0.0778 | 0.04812 | 0.03915 | +22.9 % |
