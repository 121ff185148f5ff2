# Sign-off gate

`make test` ends with a sign-off table (`tests/conftest.py`, hook `pytest_terminal_summary`), also
written to `build/signoff/summary.md` (the 18-track pass: `build/18t/signoff/summary.md`; a run of
selected files or `-k`/`-m`: `summary_partial.md`). One row per stage (stage = test files, see
`STAGES`): its verdict, tests passed/failed/skipped, cells checked and errors found (from the
`record` fixture the whole-library checks call), drills recorded, and the stage time (sum of its
tests' setup+call+teardown durations over all workers), plus the wall clock of the whole run.
The drills row shows **drills caught / drills listed** for the library under test: every entry of
`tests/drills/drills.toml` whose `libs` name it (see README *Planted faults*). A patch drill is
caught when its item of `tests/test_drills.py` passes (its checks failed on the damaged copy for
the stated reason), a data drill when every item of its test function passes; a test named
`*drill*` outside the list counts as a drill of its own. Verdict: PASS (every stage passed, every
drill caught), FAIL, or INCOMPLETE (a stage or drill skipped or not run). **A whole run whose
verdict is not PASS exits with status 1**, so a skipped tool or a deleted drill test fails CI
even though no test failed.

## Planted faults at the landed commit

From the clean-clone CI run of commit 305c792 (`CI=true HOME=<empty folder> taskset -c 0,1 bash
.ci/run`; the commit after it changes only measurements and words: this report,
`reports/ci_time.csv`, the slowest-test reports and the README text and tables rendered from
them), its sign-off tables (`build/signoff/summary.md`, `build/18t/signoff/summary.md`): each
drill of the list for that library, its kind, the check that must catch it, its test items, the
verdict and, for a patch drill, the first line each of its checks printed on the damaged copy
(the run printed the clone's build folder in full; here it is `{BUILD}`, as the runner prints
it from the commit after a6d9432). The Liberty writer drills write all 16 corner files from the run's saved characterization
(`belt liberty --from`) and judge all 16 against the run's saved re-measurement (`belt remeasure
--lib-dir build/drill_lib --reuse`); `liberty-leakage-default-gmin` changes the solver, so it
characterizes inv_1 again at tt, ss_n40C_1v28 and ff_n40C_1v95 and re-measures those three
files: the other 13 are the target row `drill-corners`, not met. A listed miss is a drill its
check does not catch, kept in the list with the reason (target row `drill-misses`, not met).

16 tracks (98 of 99 drills caught in the CI run, 1 listed miss):

| drill | kind | must be caught by | items | verdict | the check said |
|---|---|---|---|---|---|
| spec-lvt-dropped-to-svt | patch | independent netlist check | 1 | caught | `belt check-netlist tests/cases/lvt.prs build/lvt.cdl`: inv_lvt: missing nfet gate A sky130_fd_pr__nfet_01v8_lvt w=1.35 l=0.15 nf=2 |
| spec-hvt-dropped-to-svt | patch | independent netlist check | 1 | caught | `belt check-netlist`: inv_hvt_1: missing pfet gate A sky130_fd_pr__pfet_01v8_hvt w=1.65 l=0.15 nf=1 |
| layout-inner-node-cut | patch | LVS of buf_8 against the library CDL | 1 | caught | `belt lvs --cell sky130_belt_sc_16t__buf_8`: FAIL sky130_belt_sc_16t__buf_8: Netlists do not match |
| layout-li3-spacing | patch | DRC of inv_1, Magic and KLayout both naming li.3 | 1 | caught | `belt drc --cell sky130_belt_sc_16t__inv_1`: T_sky130_belt_sc_16t__inv_1: magic: Core local interconnect spacing < 0.14um (li.c2) (2); Local interconnect spacing < 0.17um (li.3) (8) (+1 lines) |
| layout-poly2-spacing | patch | DRC of buf_8, Magic and KLayout both naming poly.2 | 1 | caught | `belt drc --cell sky130_belt_sc_16t__buf_8`: T_sky130_belt_sc_16t__buf_8: magic: poly spacing < 0.21um (poly.2) (3) (+1 lines) |
| layout-buf8-one-finger-fewer | patch | LVS of buf_8 against the committed library CDL, W property error | 1 | caught | `belt lvs --cell sky130_belt_sc_16t__buf_8`: FAIL sky130_belt_sc_16t__buf_8: property errors: w circuit1: 8.4   circuit2: 10.8   (delta=25%, cutoff=1%); w circuit1: 4.2   circuit2: 5.4   (delta=25%, cutoff=1%) |
| layout-nand2-inputs-swapped | patch | LVS of nand2_1 against the committed library CDL and the netlist check of the spec against it | 1 | caught | `belt lvs --cell sky130_belt_sc_16t__nand2_1`: FAIL sky130_belt_sc_16t__nand2_1: failed pin matching<br>`belt check-netlist`: nand2_1: ports B A Y VPWR VGND VPB VNB != expected A B Y VPWR VGND VPB VNB (+2 lines) |
| layout-dff-keeper-removed | patch | LVS of dfxtp_1 against the committed library CDL, the 1 ms state-retention bench at tt and ss and the netlist check of the spec against the CDL | 1 | caught | `belt lvs --cell sky130_belt_sc_16t__dfxtp_1`: FAIL sky130_belt_sc_16t__dfxtp_1: Netlists do not match<br>`pytest tests/test_function.py::test_sequential_cells_hold_their_state`: E         Left contains one more item: ('sky130_belt_sc_16t__dfxtp_1', 'b1c1', 'Q', -2.135096e-06, '1') (+226 lines)<br>`belt check-netlist`: dfxtp_1: `m` is marked [keeper=0] but is driven to VGND when its rules float (CLK=1 D=0 ck=1 ckb=0 m=0 mb=1 s=0 sb=1) |
| layout-tap-ntap-contact-removed | patch | LVS of the tap, its rail-to-well joins against the CDL | 1 | caught | `belt lvs --cell sky130_belt_sc_16t__tap`: FAIL sky130_belt_sc_16t__tap: VPWR and VPB are not one net in the layout (the CDL joins them) |
| layout-fill-met1-bridge | patch | LVS of fill_1, its joins against the CDL | 1 | caught | `belt lvs --cell sky130_belt_sc_16t__fill_1`: FAIL sky130_belt_sc_16t__fill_1: VPWR and VGND are one net in the layout (the CDL keeps them apart) |
| verilog-ignores-vgnd | patch | Verilog power-pin states | 1 | caught | `pytest tests/test_powerpins.py::test_power_pin_states`: E       AssertionError: ['FAIL sky130_belt_sc_16t__inv_1 1100 0 Y: 1, expected x', 'FAIL sky130_belt_sc_16t__inv_1 1100 1 Y: 0, expected x', '...FAIL sky130_belt_sc_16t__inv_1 110x 0 Y: 1, expected x', 'FAIL sky130_belt_sc_16t__inv_1 110x 1 Y: 0, expected x', ...] |
| liberty-leakage-default-gmin | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib build/drill_lib/sky130_belt_sc_16t__tt_025C_1v80.lib`: MISMATCH tt_025C_1v80 sky130_belt_sc_16t__inv_1 leakage when !A: Liberty 0.0034607, measured 0.0002207 (+1468.0%, limit 10% or 1e-11)<br>`belt remeasure --lib build/drill_lib/sky130_belt_sc_16t__ss_n40C_1v28.lib`: MISMATCH ss_n40C_1v28 sky130_belt_sc_16t__inv_1 leakage when !A: Liberty 0.0016384, measured 4.3258e-08 (+3787399.2%, limit 10% or 1e-11)<br>`belt remeasure --lib build/drill_lib/sky130_belt_sc_16t__ff_n40C_1v95.lib`: MISMATCH ff_n40C_1v95 sky130_belt_sc_16t__inv_1 leakage when !A: Liberty 0.0038097, measured 7.21 |
| liberty-clock-pin-power | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_16t__dfxtp_1 CLK rise_power at 0.282 (mean of Q = D = 0 and 1): Liberty 0.039581, measured 0.019916 .. 0.019773 (full window .. window to the end of the edge) (+98.7%, limit 10% or 0.0003) (+40 lines) |
| liberty-min-pulse-width | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_16t__dfxtp_1 CLK min_pulse_width fall_constraint (low pulse) at 0.122: Liberty 0.41338, width 0.3927 passes (must fail): deduced from the simulated 0.217, which passed (pass/fail does not fall as it grows) (margin 5% or 0.01) (+40 lines) |
| liberty-delay-x2 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_16t__inv_1 Y<-A cell_rise at (0.023, 0.0666): Liberty 0.58267, measured 0.2906 (+100.5%, limit 10% or 0.002) (+528 lines) |
| liberty-delay-x0.5 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH ss_n40C_1v28 sky130_belt_sc_16t__inv_1 Y<-A cell_fall at (0.023, 0.0666): Liberty 0.22542, measured 0.45087 (-50.0%, limit 10% or 0.002) (+2111 lines) |
| liberty-delay-rise-fall-swapped | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH ff_n40C_1v95 sky130_belt_sc_16t__inv_1 Y<-A cell_rise at (0.023, 0.0666): Liberty 0.16032, measured 0.25862 (-38.0%, limit 10% or 0.002) (+2391 lines) |
| liberty-slowest-row-x2 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_16t__buf_2 X<-A cell_rise at (1.5, 0.0977): Liberty 1.0217, measured 0.5107 (+100.1%, limit 10% or 0.002) (+82 lines) |
| liberty-transition-x2 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_16t__inv_1 Y<-A rise_transition at (0.023, 0.0666): Liberty 0.81818, measured 0.40827 (+100.4%, limit 10% or 0.002) (+528 lines) |
| liberty-transition-x0.5 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_16t__inv_1 Y<-A fall_transition at (0.023, 0.0666): Liberty 0.1376, measured 0.27535 (-50.0%, limit 10% or 0.002) (+527 lines) |
| liberty-transition-rise-fall-swapped | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH ss_100C_1v40 sky130_belt_sc_16t__inv_1 Y<-A rise_transition at (0.023, 0.0666): Liberty 0.53027, measured 0.66174 (-19.9%, limit 10% or 0.002) (+2284 lines) |
| liberty-energy-x2 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_16t__inv_1 Y<-A rise_power at (0.282, 0.0005): Liberty 0.019365, measured 0.0096867 .. 0.0096421 (full window .. window to the end of the edge) (+99.9%, limit 10% or 0.0003) (+170 lines) |
| liberty-energy-x0.5 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_16t__inv_1 Y<-A rise_power at (0.282, 0.0005): Liberty 0.0048412, measured 0.0096867 .. 0.0096421 (full window .. window to the end of the edge) (-49.8%, limit 10% or 0.0003) (+166 lines) |
| liberty-energy-rise-fall-swapped | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_16t__inv_1 Y<-A rise_power at (0.282, 0.0005): Liberty -0.0013083, measured 0.0096867 .. 0.0096421 (full window .. window to the end of the edge) (-113.6%, limit 10% or 0.0003) (+165 lines) |
| liberty-pin-cap-x2 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_16t__inv_1 A rise_capacitance: Liberty 0.0059357, measured 0.0029688 (+99.9%, limit 5% or 0.0001) (+264 lines) |
| liberty-pin-cap-x0.5 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_16t__inv_1 A fall_capacitance: Liberty 0.0014847, measured 0.0029697 (-50.0%, limit 5% or 0.0001) (+263 lines) |
| liberty-pin-cap-rise-fall-swapped | patch | Liberty re-measurement | 1 | listed miss | LISTED MISS (rise_capacitance and fall_capacitance of every input differ by at most 2.0 % in the committed files (16 tracks: nand2_2 B at ss_100C_1v40; 18 tracks: 0.3 %), inside the 5 % tolerance of pin_cap (the two benches differ by up to 2.3 %): swapped, every value is still within the limit): `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle` passed on the damaged copy |
| liberty-leakage-x2 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_16t__inv_1 leakage when A: Liberty 1.1166, measured 0.55828 (+100.0%, limit 10% or 1e-11) (+251 lines) |
| liberty-leakage-x0.5 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH ss_n40C_1v28 sky130_belt_sc_16t__inv_1 leakage when !A: Liberty 2.1629e-08, measured 4.3258e-08 (-50.0%, limit 10% or 1e-11) (+1008 lines) |
| liberty-cell-leakage-max-of-states | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_16t__inv_1 cell_leakage_power (mean of states): Liberty 0.55828, measured 0.27925 (+99.9%, limit 10% or 1e-11) (+69 lines) |
| liberty-cell-leakage-min-of-states | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_16t__inv_1 cell_leakage_power (mean of states): Liberty 0.0002207, measured 0.27925 (-99.9%, limit 10% or 1e-11) (+69 lines) |
| liberty-timing-sense-swapped | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_16t__inv_1 Y<-A timing_sense: Liberty positive_unate, simulated negative_unate (Y opposes A over 6 edges) (+88 lines) |
| liberty-max-cap-x2 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH ss_n40C_1v28 sky130_belt_sc_16t__buf_8 X max_capacitance 1.05 (X<-A, A at max_transition 1.5): slower transition 2.936, ABOVE max_transition 1.5 |
| liberty-max-cap-x0.5 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH all sky130_belt_sc_16t__buf_8 X max_capacitance at the binding corner: greatest at ss_n40C_1v28: 0.506 x max_transition (X<-A, A at max_transition 1.5), BELOW 0.97 |
| liberty-max-cap-max-over-arcs | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH ss_n40C_1v28 sky130_belt_sc_16t__nand2_1 Y max_capacitance 0.0588 (Y<-B, B at max_transition 1.5): slower transition 1.501, ABOVE max_transition 1.5 |
| liberty-tie-max-cap-min-resistance | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH ff_100C_1v65 sky130_belt_sc_16t__tiehi HI max_capacitance 0.0905 (tie: 2.2 x R_out at 10 uA x max_capacitance): R_out 8657.2 ohm, RC time 1.724, ABOVE max_transition 1.5 |
| liberty-max-transition-x2 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH all sky130_belt_sc_16t__buf_8 X max_capacitance at the binding corner: greatest at ss_n40C_1v28: 0.495 x max_transition (X<-A, A at max_transition 3), BELOW 0.97 |
| liberty-max-transition-x0.5 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH ss_n40C_1v28 sky130_belt_sc_16t__buf_8 X max_capacitance 0.525 (X<-A, A at max_transition 0.75): slower transition 1.484, ABOVE max_transition 0.75 |
| liberty-delay-rise-fall-swapped-one-corner | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: mismatched delay in 1 of 16 corner files: ss_n40C_1v44 (+1 lines) |
| liberty-leakage-x0.5-one-corner | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: mismatched leakage in 1 of 16 corner files: ff_100C_1v95 (+1 lines) |
| liberty-transition-x2-one-corner | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: mismatched transition in 1 of 16 corner files: tt_100C_1v80 (+1 lines) |
| liberty-clock-to-q-x2 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_16t__dfxtp_1 Q<-CLK cell_rise at (0.023, 0.0661): Liberty 1.0915, measured 0.54612 (+99.9%, limit 10% or 0.002) (+102 lines) |
| liberty-clock-to-q-x0.5 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_16t__dfxtp_1 Q<-CLK cell_fall at (0.023, 0.0661): Liberty 0.24718, measured 0.49439 (-50.0%, limit 10% or 0.002) (+101 lines) |
| liberty-clock-to-q-rise-fall-swapped | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH ff_100C_1v65 sky130_belt_sc_16t__dfxtp_1 Q<-CLK cell_rise at (0.01, 0.0037) (constraint load, interpolated): Liberty 0.23123, measured 0.25926 (-10.8%, limit 10% or 0.002) (+396 lines) |
| liberty-clock-pin-power-x0.5 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_16t__dfxtp_1 CLK fall_power at 0.282 (mean of Q = D = 0 and 1): Liberty 0.013533, measured 0.027263 .. 0.026688 (full window .. window to the end of the edge) (-49.3%, limit 10% or 0.0003) (+39 lines) |
| liberty-clock-pin-power-rise-fall-swapped | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_16t__dfxtp_1 CLK rise_power at 0.282 (mean of Q = D = 0 and 1): Liberty 0.027066, measured 0.019916 .. 0.019773 (full window .. window to the end of the edge) (+35.9%, limit 10% or 0.0003) (+40 lines) |
| liberty-min-pulse-width-x0.5 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_16t__dfxtp_1 CLK min_pulse_width fall_constraint (low pulse) at 0.122: Liberty 0.10334, below 0.2033, the full ramp of its edges: no pulse is that short (margin 5% or 0.01) (+40 lines) |
| liberty-min-pulse-width-high-low-swapped | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH ff_100C_1v65 sky130_belt_sc_16t__dfxtp_1 CLK min_pulse_width fall_constraint (low pulse) at 0.01: Liberty 0.13199, width 0.142 fails (must pass): simulated (margin 5% or 0.01) (+190 lines) |
| liberty-setup-x2 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_16t__dfxtp_1 setup_rising fall_constraint at (0.122, 0.122): Liberty 0.23944, at tau 0.2275 passes (must fail): deduced from the simulated 0.1297, which passed (pass/fail does not fall as it grows) (margin 5% or 0.01) (+40 lines) |
| liberty-setup-x0.5 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_16t__dfxtp_1 setup_rising fall_constraint at (0.122, 0.122): Liberty 0.059861, at tau 0.06986 fails (must pass): deduced from the simulated 0.1097, which failed (pass/fail does not fall as it grows) (margin 5% or 0.01) (+39 lines) |
| liberty-hold-x2 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH ff_100C_1v65 sky130_belt_sc_16t__dfxtp_1 hold_rising rise_constraint at (0.122, 0.122): Liberty -0.10474, at tau -0.09474 fails (must pass): deduced from the simulated -0.06237, which failed (pass/fail does not fall as it grows) (margin 5% or 0.01) (+304 lines) |
| liberty-hold-x0.5 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH ff_100C_1v65 sky130_belt_sc_16t__dfxtp_1 hold_rising rise_constraint at (0.122, 0.122): Liberty -0.026186, at tau -0.03619 passes (must fail): deduced from the simulated -0.04237, which passed (pass/fail does not fall as it grows) (margin 5% or 0.01) (+295 lines) |
| liberty-setup-hold-swapped | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_16t__dfxtp_1 setup_rising fall_constraint at (0.122, 0.122): Liberty -0.013105, at tau -0.003105 fails (must pass): deduced from the simulated 0.1097, which failed (pass/fail does not fall as it grows) (margin 5% or 0.01) (+75 lines) |
| liberty-constraint-rise-fall-swapped | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH ff_100C_1v65 sky130_belt_sc_16t__dfxtp_1 hold_rising fall_constraint at (0.122, 0.122): Liberty -0.052371, at tau -0.04237 fails (must pass): deduced from the simulated -0.01397, which failed (pass/fail does not fall as it grows) (margin 5% or 0.01) (+562 lines) |
| liberty-constraint-table-transposed | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH ff_100C_1v65 sky130_belt_sc_16t__dfxtp_1 hold_rising rise_constraint at (0.01, 0.651): Liberty 0.015994, at tau 0.005994 passes (must fail): deduced from the simulated -0.1529, which passed (pass/fail does not fall as it grows) (margin 5% or 0.01) (+160 lines) |
| liberty-seq-leakage-x2 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_16t__dfxtp_1 leakage when !CLK&!D&!Q: Liberty 2.9214, measured 1.4607 (+100.0%, limit 10% or 1e-11) (+78 lines) |
| liberty-seq-leakage-x0.5 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_16t__dfxtp_1 leakage when !CLK&!D&!Q: Liberty 0.73036, measured 1.4607 (-50.0%, limit 10% or 1e-11) (+78 lines) |
| liberty-seq-timing-sense | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_16t__dfxtp_1 Q<-CLK timing_sense: Liberty positive_unate, simulated non_unate (the Q edges after 6 CLK edges) (+10 lines) |
| liberty-seq-pin-cap-x2 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_16t__dfxtp_1 CLK rise_capacitance: Liberty 0.0042014, measured 0.0020954 (+100.5%, limit 5% or 0.0001) (+30 lines) |
| tap-spacing-moved | patch | limits from experiments | 1 | caught | `pytest tests/test_limits.py::test_tap_spacing_within_the_measured_latch_up_span`: E       AssertionError: ['belt/block.py LU_SPAN = 29.44 um, but Magic drc(full) fails at 29.44 um and is clean only up to 28.98 um', 'tapcell -distance 15.18 puts taps 30.36 um apart (gap 29.44 um), above the measured 28.98 um'] (+160 lines) |
| template-nwell-moved | patch | limits from experiments | 1 | caught | `pytest tests/test_limits.py::test_template_numbers_read_back_from_gds_and_lef`: E       AssertionError: sky130_belt_sc_16t__buf_12: GDS nwell bottom edge (full width) at [2.445], README y = 2.41 |
| readme-latch-up-span-16t | patch | limits from experiments | 1 | caught | `pytest tests/test_limits.py::test_tap_spacing_within_the_measured_latch_up_span`: E       AssertionError: ['README says clean up to 63 sites (30.36 um), failing at 64 sites (29.44 um); measured: clean up to 63 sites (28.98 um), failing at 64 sites (29.44 um)'] |
| readme-nwell-edge-16t | patch | limits from experiments | 1 | caught | `pytest tests/test_limits.py::test_template_numbers_read_back_from_gds_and_lef`: E       AssertionError: sky130_belt_sc_16t__buf_12: GDS nwell bottom edge (full width) at [2.41], README y = 2.45 |
| rule-poly2-wrong | patch | rule table vs kit | 1 | caught | `pytest tests/test_kitrules.py::test_rule_table_equals_the_kit`: E       AssertionError: R['poly.2'] = 0.2 but the kit says 0.21 (sky130A.tech:4217, rule poly.2) |
| rule-li6-wrong | patch | rule table vs kit | 1 | caught | `pytest tests/test_kitrules.py::test_rule_table_equals_the_kit`: E       AssertionError: R['li.6'] = 0.05 but the kit says 0.0561 (sky130A.tech:4324, rule li.6) (+174 lines) |
| rule-lu2-wrong | patch | rule table vs kit | 1 | caught | `pytest tests/test_kitrules.py::test_rule_table_equals_the_kit`: E       AssertionError: R['LU.2'] = 18 but the kit says 15 (sky130A.tech:4203, rule LU.2) |
| rule-difftap2-wrong | patch | rule table vs kit | 1 | caught | `pytest tests/test_kitrules.py::test_rule_table_equals_the_kit`: E       AssertionError: R['difftap.2'] = 0.42 but the kit says 0.36 (sky130A.tech:4645, rule diff/tap.2) |
| rule-unmapped-entry | patch | rule table vs kit | 1 | caught | `pytest tests/test_kitrules.py::test_rule_table_equals_the_kit`: E       AssertionError: R['xx.9'] = 1.0: no kit rule mapped and no reason in NO_KIT (belt/kitrules.py) |
| coverage-cell-dropped | patch | coverage accounting | 1 | caught | `pytest tests/test_powerpins.py::test_power_pin_states`: E         Left contains one more item: '1 of 52 cells not covered: inv_1' |
| coverage-corner-dropped | patch | coverage accounting | 1 | caught | `belt remeasure --lib lib/sky130_belt_sc_16t__tt_025C_1v80.lib lib/sky130_belt_sc_16t__ff_n40C_1v95.lib`: COVERAGE corner ff_n40C_1v95: not covered |
| repair-design-dropped | patch | repair_design vs the committed reports/repair.csv | 1 | caught | `pytest tests/test_repair.py::test_repair_design_clears_1pF_and_fanout_64`: E           AssertionError: belt_repair slew: 122 violator(s) left after repair_design (l_cap_0/A l_cap_13/A l_cap_15/A l_cap_11/A l_cap_16/A l_cap_20/A l_cap_24/A l_cap_25/A ...), but the committed reports/repair.csv says 0 (none); rerun `make repair` |
| cdl-edits | data | netlist check (belt check-netlist, spec vs CDL) | 8 | caught | - |
| lef-pin-moved | data | LEF pins vs the GDS pin shapes | 1 | caught | - |
| verilog-model-damaged | data | Verilog models vs the spec's functions (Icarus) | 3 | caught | - |
| function-model-damaged | data | extracted cells in ngspice vs the Verilog models | 1 | caught | - |
| liberty-delay-halved | data | Liberty arcs re-simulated within 10 % | 1 | caught | - |
| antenna-area-damaged | data | LEF antenna areas vs the CDL and layout | 1 | caught | - |
| antenna-gate-area-removed | data | OpenROAD antenna check on a long wire | 1 | caught | - |
| lvs-kit-contact-removed | data | LVS (Magic extraction, netgen) on a kit cell | 1 | caught | - |
| lvs-kit-finger-count | data | LVS property check (netgen W) | 1 | caught | - |
| lvs-diode-area | data | LVS property check (netgen diode area) | 1 | caught | - |
| lvs-ports-swapped | data | LVS port order (the CDL against the library Verilog) | 2 | caught | - |
| lvs-w-just-past-tolerance | data | LVS property check (netgen W, tolerance read from the setup) | 2 | caught | - |
| lvs-l-just-past-tolerance | data | LVS property check (netgen L, tolerance read from the setup) | 4 | caught | - |
| lvs-diode-just-past-tolerance | data | LVS property check (netgen diode area and perimeter, tolerance read from the setup) | 4 | caught | - |
| lvs-hvt-without-hvtp | data | LVS (device type hvt vs svt) | 1 | caught | - |
| lvs-buf8-contact-removed | data | LVS (a node's only contact removed) | 1 | caught | - |
| orfs-results-damaged | data | ORFS verdict (route violations, slew, taps) | 3 | caught | - |
| powerpins-model-ignores-vgnd | data | Verilog power-pin states | 1 | caught | - |
| powerpins-x-optimistic-sequential | data | Verilog power-pin states (uncertain clock edges) | 1 | caught | - |
| remeasure-liberty-damaged | data | Liberty re-measurement | 3 | caught | - |
| remeasure-sequential-liberty-damaged | data | Liberty re-measurement (flip-flop and clock gate) | 6 | caught | - |
| remeasure-coverage-cut-short | data | coverage accounting of the re-measurement | 1 | caught | - |
| targets-csv-damaged | data | targets evaluation (make unmet) | 2 | caught | - |
| verilog-specify-unguarded | data | Yosys reads the Verilog models | 1 | caught | - |
| liberty-old-power-template | data | OpenSTA report_power on the Liberty | 1 | caught | - |
| template-gds-lef-damaged | data | limits from experiments (template read-back) | 1 | caught | - |
| netcheck-keeperless-cdl | data | netlist check of the spec against the CDL (state node m does not keep) | 1 | caught | - |
| drc-damage-in-a-test-layout-cell | data | DRC, Magic and KLayout, of every test layout using the damaged cell | 1 | caught | - |

18 tracks (68 of 69 drills caught in the CI run, 1 listed miss):

| drill | kind | must be caught by | items | verdict | the check said |
|---|---|---|---|---|---|
| spec-lvt-dropped-to-svt | patch | independent netlist check | 1 | caught | `belt check-netlist tests/cases/lvt.prs build/lvt.cdl`: inv_lvt: missing nfet gate A sky130_fd_pr__nfet_01v8_lvt w=1.35 l=0.15 nf=2 |
| layout-inner-node-cut | patch | LVS of buf_8 against the library CDL | 1 | caught | `belt lvs --cell sky130_belt_sc_18t__buf_8`: FAIL sky130_belt_sc_18t__buf_8: Netlists do not match |
| layout-li3-spacing | patch | DRC of inv_1, Magic and KLayout both naming li.3 | 1 | caught | `belt drc --cell sky130_belt_sc_18t__inv_1`: T_sky130_belt_sc_18t__inv_1: magic: Core local interconnect spacing < 0.14um (li.c2) (2); Local interconnect spacing < 0.17um (li.3) (8) (+1 lines) |
| layout-poly2-spacing | patch | DRC of buf_8, Magic and KLayout both naming poly.2 | 1 | caught | `belt drc --cell sky130_belt_sc_18t__buf_8`: T_sky130_belt_sc_18t__buf_8: magic: poly spacing < 0.21um (poly.2) (3) (+1 lines) |
| layout-buf8-one-finger-fewer-18t | patch | LVS of buf_8 against the committed library CDL, W property error | 1 | caught | `belt lvs --cell sky130_belt_sc_18t__buf_8`: FAIL sky130_belt_sc_18t__buf_8: property errors: w circuit1: 8.1   circuit2: 10.8   (delta=28.6%, cutoff=1%); w circuit1: 4.05   circuit2: 5.4   (delta=28.6%, cutoff=1%) |
| layout-tap-ntap-contact-removed | patch | LVS of the tap, its rail-to-well joins against the CDL | 1 | caught | `belt lvs --cell sky130_belt_sc_18t__tap`: FAIL sky130_belt_sc_18t__tap: VPWR and VPB are not one net in the layout (the CDL joins them) |
| layout-fill-met1-bridge | patch | LVS of fill_1, its joins against the CDL | 1 | caught | `belt lvs --cell sky130_belt_sc_18t__fill_1`: FAIL sky130_belt_sc_18t__fill_1: VPWR and VGND are one net in the layout (the CDL keeps them apart) |
| verilog-ignores-vgnd | patch | Verilog power-pin states | 1 | caught | `pytest tests/test_powerpins.py::test_power_pin_states`: E       AssertionError: ['FAIL sky130_belt_sc_18t__inv_1 1100 0 Y: 1, expected x', 'FAIL sky130_belt_sc_18t__inv_1 1100 1 Y: 0, expected x', '...FAIL sky130_belt_sc_18t__inv_1 110x 0 Y: 1, expected x', 'FAIL sky130_belt_sc_18t__inv_1 110x 1 Y: 0, expected x', ...] |
| liberty-leakage-default-gmin | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib build/drill_lib/sky130_belt_sc_18t__tt_025C_1v80.lib`: MISMATCH tt_025C_1v80 sky130_belt_sc_18t__inv_1 leakage when !A: Liberty 0.0034607, measured 0.0002207 (+1468.0%, limit 10% or 1e-11)<br>`belt remeasure --lib build/drill_lib/sky130_belt_sc_18t__ss_n40C_1v28.lib`: MISMATCH ss_n40C_1v28 sky130_belt_sc_18t__inv_1 leakage when !A: Liberty 0.0016384, measured 4.3258e-08 (+3787399.2%, limit 10% or 1e-11)<br>`belt remeasure --lib build/drill_lib/sky130_belt_sc_18t__ff_n40C_1v95.lib`: MISMATCH ff_n40C_1v95 sky130_belt_sc_18t__inv_1 leakage when !A: Liberty 0.0038097, measured 7.21 |
| liberty-delay-x2 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_18t__inv_1 Y<-A cell_rise at (0.023, 0.0666): Liberty 0.58254, measured 0.29059 (+100.5%, limit 10% or 0.002) (+228 lines) |
| liberty-delay-x0.5 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH ss_n40C_1v28 sky130_belt_sc_18t__inv_1 Y<-A cell_fall at (0.023, 0.0666): Liberty 0.22559, measured 0.45086 (-50.0%, limit 10% or 0.002) (+911 lines) |
| liberty-delay-rise-fall-swapped | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH ff_n40C_1v95 sky130_belt_sc_18t__inv_1 Y<-A cell_rise at (0.023, 0.0666): Liberty 0.16059, measured 0.25861 (-37.9%, limit 10% or 0.002) (+924 lines) |
| liberty-slowest-row-x2 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_18t__inv_1 Y<-A cell_rise at (1.5, 0.0666): Liberty 1.6236, measured 0.81162 (+100.0%, limit 10% or 0.002) (+38 lines) |
| liberty-transition-x2 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_18t__inv_1 Y<-A rise_transition at (0.023, 0.0666): Liberty 0.81815, measured 0.40826 (+100.4%, limit 10% or 0.002) (+228 lines) |
| liberty-transition-x0.5 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_18t__inv_1 Y<-A fall_transition at (0.023, 0.0666): Liberty 0.13765, measured 0.27534 (-50.0%, limit 10% or 0.002) (+227 lines) |
| liberty-transition-rise-fall-swapped | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH ss_100C_1v40 sky130_belt_sc_18t__inv_1 Y<-A rise_transition at (0.023, 0.0666): Liberty 0.5309, measured 0.66179 (-19.8%, limit 10% or 0.002) (+963 lines) |
| liberty-energy-x2 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_18t__inv_1 Y<-A rise_power at (0.282, 0.0005): Liberty 0.019354, measured 0.0096856 .. 0.0096415 (full window .. window to the end of the edge) (+99.8%, limit 10% or 0.0003) (+75 lines) |
| liberty-energy-x0.5 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_18t__inv_1 Y<-A rise_power at (0.282, 0.0005): Liberty 0.0048384, measured 0.0096856 .. 0.0096415 (full window .. window to the end of the edge) (-49.8%, limit 10% or 0.0003) (+74 lines) |
| liberty-energy-rise-fall-swapped | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_18t__inv_1 Y<-A rise_power at (0.282, 0.0005): Liberty -0.0013125, measured 0.0096856 .. 0.0096415 (full window .. window to the end of the edge) (-113.6%, limit 10% or 0.0003) (+60 lines) |
| liberty-pin-cap-x2 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_18t__inv_1 A rise_capacitance: Liberty 0.0059405, measured 0.0029664 (+100.3%, limit 5% or 0.0001) (+114 lines) |
| liberty-pin-cap-x0.5 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_18t__inv_1 A fall_capacitance: Liberty 0.0014849, measured 0.0029676 (-50.0%, limit 5% or 0.0001) (+113 lines) |
| liberty-pin-cap-rise-fall-swapped | patch | Liberty re-measurement | 1 | listed miss | LISTED MISS (rise_capacitance and fall_capacitance of every input differ by at most 2.0 % in the committed files (16 tracks: nand2_2 B at ss_100C_1v40; 18 tracks: 0.3 %), inside the 5 % tolerance of pin_cap (the two benches differ by up to 2.3 %): swapped, every value is still within the limit): `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle` passed on the damaged copy |
| liberty-leakage-x2 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_18t__inv_1 leakage when A: Liberty 1.1166, measured 0.55828 (+100.0%, limit 10% or 1e-11) (+113 lines) |
| liberty-leakage-x0.5 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH ss_n40C_1v28 sky130_belt_sc_18t__inv_1 leakage when !A: Liberty 2.1629e-08, measured 4.3258e-08 (-50.0%, limit 10% or 1e-11) (+456 lines) |
| liberty-cell-leakage-max-of-states | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_18t__inv_1 cell_leakage_power (mean of states): Liberty 0.55828, measured 0.27925 (+99.9%, limit 10% or 1e-11) (+38 lines) |
| liberty-cell-leakage-min-of-states | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_18t__inv_1 cell_leakage_power (mean of states): Liberty 0.0002207, measured 0.27925 (-99.9%, limit 10% or 1e-11) (+38 lines) |
| liberty-timing-sense-swapped | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH tt_025C_1v80 sky130_belt_sc_18t__inv_1 Y<-A timing_sense: Liberty positive_unate, simulated negative_unate (Y opposes A over 6 edges) (+38 lines) |
| liberty-max-cap-x2 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH ss_n40C_1v28 sky130_belt_sc_18t__buf_8 X max_capacitance 1.044 (X<-A, A at max_transition 1.5): slower transition 2.941, ABOVE max_transition 1.5 |
| liberty-max-cap-x0.5 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH all sky130_belt_sc_18t__buf_8 X max_capacitance at the binding corner: greatest at ss_n40C_1v28: 0.505 x max_transition (X<-A, A at max_transition 1.5), BELOW 0.97 |
| liberty-tie-max-cap-min-resistance | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH ff_100C_1v65 sky130_belt_sc_18t__tiehi HI max_capacitance 0.0905 (tie: 2.2 x R_out at 10 uA x max_capacitance): R_out 8657.2 ohm, RC time 1.724, ABOVE max_transition 1.5 |
| liberty-max-transition-x2 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH all sky130_belt_sc_18t__buf_8 X max_capacitance at the binding corner: greatest at ss_n40C_1v28: 0.496 x max_transition (X<-A, A at max_transition 3), BELOW 0.97 |
| liberty-max-transition-x0.5 | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: MISMATCH ss_n40C_1v28 sky130_belt_sc_18t__buf_8 X max_capacitance 0.522 (X<-A, A at max_transition 0.75): slower transition 1.485, ABOVE max_transition 0.75 |
| liberty-delay-rise-fall-swapped-one-corner | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: mismatched delay in 1 of 16 corner files: ss_n40C_1v44 (+1 lines) |
| liberty-leakage-x0.5-one-corner | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: mismatched leakage in 1 of 16 corner files: ff_100C_1v95 (+1 lines) |
| liberty-transition-x2-one-corner | patch | Liberty re-measurement | 1 | caught | `belt remeasure --lib-dir build/drill_lib --reuse {BUILD}/remeasure/measured.pickle`: mismatched transition in 1 of 16 corner files: tt_100C_1v80 (+1 lines) |
| tap-spacing-moved | patch | limits from experiments | 1 | caught | `pytest tests/test_limits.py::test_tap_spacing_within_the_measured_latch_up_span`: E       AssertionError: ['belt/block.py LU_SPAN = 29.44 um, but Magic drc(full) fails at 29.44 um and is clean only up to 28.98 um', 'tapcell -distance 15.18 puts taps 30.36 um apart (gap 29.44 um), above the measured 28.98 um'] (+126 lines) |
| template-nwell-moved | patch | limits from experiments | 1 | caught | `pytest tests/test_limits.py::test_template_numbers_read_back_from_gds_and_lef`: E       AssertionError: sky130_belt_sc_18t__buf_2: GDS nwell bottom edge (full width) at [2.445], README y = 2.41 |
| readme-latch-up-span-18t | patch | limits from experiments | 1 | caught | `pytest tests/test_limits.py::test_tap_spacing_within_the_measured_latch_up_span`: E       AssertionError: ['README says clean up to 63 sites (30.36 um), failing at 64 sites (29.44 um); measured: clean up to 63 sites (28.98 um), failing at 64 sites (29.44 um)'] |
| readme-nwell-edge-18t | patch | limits from experiments | 1 | caught | `pytest tests/test_limits.py::test_template_numbers_read_back_from_gds_and_lef`: E       AssertionError: sky130_belt_sc_18t__buf_2: GDS nwell bottom edge (full width) at [2.41], README y = 2.45 |
| rule-poly2-wrong | patch | rule table vs kit | 1 | caught | `pytest tests/test_kitrules.py::test_rule_table_equals_the_kit`: E       AssertionError: R['poly.2'] = 0.2 but the kit says 0.21 (sky130A.tech:4217, rule poly.2) |
| rule-li6-wrong | patch | rule table vs kit | 1 | caught | `pytest tests/test_kitrules.py::test_rule_table_equals_the_kit`: E       AssertionError: R['li.6'] = 0.05 but the kit says 0.0561 (sky130A.tech:4324, rule li.6) (+140 lines) |
| rule-lu2-wrong | patch | rule table vs kit | 1 | caught | `pytest tests/test_kitrules.py::test_rule_table_equals_the_kit`: E       AssertionError: R['LU.2'] = 18 but the kit says 15 (sky130A.tech:4203, rule LU.2) |
| rule-difftap2-wrong | patch | rule table vs kit | 1 | caught | `pytest tests/test_kitrules.py::test_rule_table_equals_the_kit`: E       AssertionError: R['difftap.2'] = 0.42 but the kit says 0.36 (sky130A.tech:4645, rule diff/tap.2) |
| rule-unmapped-entry | patch | rule table vs kit | 1 | caught | `pytest tests/test_kitrules.py::test_rule_table_equals_the_kit`: E       AssertionError: R['xx.9'] = 1.0: no kit rule mapped and no reason in NO_KIT (belt/kitrules.py) |
| coverage-cell-dropped | patch | coverage accounting | 1 | caught | `pytest tests/test_powerpins.py::test_power_pin_states`: E         Left contains one more item: '1 of 28 cells not covered: inv_1' |
| coverage-corner-dropped | patch | coverage accounting | 1 | caught | `belt remeasure --lib lib/sky130_belt_sc_18t__tt_025C_1v80.lib lib/sky130_belt_sc_18t__ff_n40C_1v95.lib`: COVERAGE corner ff_n40C_1v95: not covered |
| repair-design-dropped | patch | repair_design vs the committed reports/repair.csv | 1 | caught | `pytest tests/test_repair.py::test_repair_design_clears_1pF_and_fanout_64`: E           AssertionError: belt_repair slew: 100 violator(s) left after repair_design (l_cap_2/A l_cap_5/A l_cap_9/A l_cap_15/A l_cap_4/A l_cap_8/A l_cap_1/A l_cap_10/A ...), but the committed reports/18t/repair.csv says 0 (none); rerun `make repair` |
| cdl-edits | data | netlist check (belt check-netlist, spec vs CDL) | 8 | caught | - |
| lef-pin-moved | data | LEF pins vs the GDS pin shapes | 1 | caught | - |
| verilog-model-damaged | data | Verilog models vs the spec's functions (Icarus) | 3 | caught | - |
| function-model-damaged | data | extracted cells in ngspice vs the Verilog models | 1 | caught | - |
| liberty-delay-halved | data | Liberty arcs re-simulated within 10 % | 1 | caught | - |
| antenna-area-damaged | data | LEF antenna areas vs the CDL and layout | 1 | caught | - |
| antenna-gate-area-removed | data | OpenROAD antenna check on a long wire | 1 | caught | - |
| lvs-kit-contact-removed | data | LVS (Magic extraction, netgen) on a kit cell | 1 | caught | - |
| lvs-kit-finger-count | data | LVS property check (netgen W) | 1 | caught | - |
| lvs-diode-area | data | LVS property check (netgen diode area) | 1 | caught | - |
| lvs-ports-swapped | data | LVS port order (the CDL against the library Verilog) | 1 | caught | - |
| lvs-w-just-past-tolerance | data | LVS property check (netgen W, tolerance read from the setup) | 2 | caught | - |
| lvs-l-just-past-tolerance | data | LVS property check (netgen L, tolerance read from the setup) | 4 | caught | - |
| lvs-diode-just-past-tolerance | data | LVS property check (netgen diode area and perimeter, tolerance read from the setup) | 4 | caught | - |
| lvs-buf8-contact-removed | data | LVS (a node's only contact removed) | 1 | caught | - |
| powerpins-model-ignores-vgnd | data | Verilog power-pin states | 1 | caught | - |
| remeasure-liberty-damaged | data | Liberty re-measurement | 3 | caught | - |
| remeasure-coverage-cut-short | data | coverage accounting of the re-measurement | 1 | caught | - |
| verilog-specify-unguarded | data | Yosys reads the Verilog models | 1 | caught | - |
| liberty-old-power-template | data | OpenSTA report_power on the Liberty | 1 | caught | - |
| template-gds-lef-damaged | data | limits from experiments (template read-back) | 1 | caught | - |
| drc-damage-in-a-test-layout-cell | data | DRC, Magic and KLayout, of every test layout using the damaged cell | 1 | caught | - |

## Function of the extracted cells

`tests/test_function.py`: the GDS is built, every cell with an output pin in the CDL (16 logic,
tiehi, tielo) is Magic-extracted C-only (cthresh 0, no R: caps checked present, no R cards),
and all go into one ngspice transient per corner (tt 1.80 V 25 C, ss 1.60 V 100 C), each input
vector held 2 ns (0.1 ns ramps), outputs read 0.1 ns before the vector ends. The reference is
the Verilog model, run in Icarus over the same vectors (`belt.signoff.verilog_truth`). A level
passes only within 1 % of VDD of the model's rail (x/z never passes). Measured (a run before commit 1708d1e, not repeated here): all 34 logic
points and both ties pass at both corners; worst logic low 0.44 uV (tt) / 3.8 uV (ss), highs at
VDD to the printed digits; tiehi = 1.8 / 1.6 V, tielo ~1e-16 V. Drill: buf_8's model made
inverting is caught on exactly buf_8's two vectors. Timing vs Liberty is test_liberty's job.
Runtime ~4 s (extraction 0.5 s, each corner 0.7 s).

## CI budget

Measured with `git clone` of the repository and `CI=true taskset -c 0,1 bash .ci/run` (venv from
PyPI, `make test` with `pytest -n 2` on each library, then `make unmet`), on this 8-vCPU machine:

| commit | tests | sign-off | wall | note |
|---|---|---|---|---|
| 87f418c | 386 passed | PASS | 40 min 25 s | other jobs (a Liberty run, sizing searches, OpenROAD) shared the machine's other 6 cores: an upper bound |
| 2c6c818 (hvt variants) | 428 passed | PASS | 43 min 24 s | a CTS sweep ran on cores 2-7 for part of it |
| d242c32 (hvt variants, CTS trials) | 434 passed | PASS | 51 min 35 s | nothing else running; limit 60 min |
| fe2b764 (18-track library) | 16t 438 passed; 18t 205 passed | 16t PASS; 18t INCOMPLETE (drill list: fixed after, then PASS) | 16t 78 min 8 s + 18t 26 min 24 s = **105 min 4 s** (user CPU 199 min) | a clean-clone `make lib` ran on cores 2-7 during the first 38 min; the unchanged setup/hold searches ran 1.7 x slower than at the d242c32 bench: over the 60-min limit and over CI's 90 here |
| cc6d9f1 (planted faults as patches, both libraries) | 16t 493 passed; 18t 278 passed | 16t PASS, drills 48/48; 18t PASS, drills 39/39 | 16t 64 min 14 s + 18t 21 min 20 s = **85 min 56 s** (user CPU 163 min) | `HOME` an empty folder; nothing else on cores 0-1 (short jobs on cores 2-3 part of the time): over the 60-min limit |
| df98443 (the same with the lvt-case test and one-line drill messages) | 16t 494 passed; 18t 278 passed | 16t PASS, drills 48/48; 18t PASS, drills 39/39 | 16t 24 min 41 s + 18t 9 min 34 s = 34 min 36 s (user CPU 129 min) | **4 cores** (`taskset -c 0-3`, `pytest -n 4`), not the 2-core budget machine: a verification run |
| c2e0cf2 (the same after a review: one netcheck state loop, words) | 16t 495 passed; 18t 279 passed | 16t PASS, drills 48/48; 18t PASS, drills 39/39 | 16t 46 min 28 s + 18t 15 min 19 s = **62 min 8 s** (user CPU 118 min) | a clean-clone `make lib` ran on cores 2-7 for the first 23 min: 2 min over the 60-min limit |
| 625794a (LVS: port order, joins, tolerance drills) | 16t 531 passed; 18t 314 passed | 16t PASS, drills 54/54; 18t PASS, drills 45/45 | 16t 52 min 37 s + 18t 17 min 8 s = **70 min 4 s** | a clean-clone `make test` ran on cores 2-7 for the first 26 min: over the 60-min limit |
| 633d1d5 (the same after a review: one port-order reason per cell, one test helper) | 16t 531 passed; 18t 314 passed | 16t PASS, drills 54/54; 18t PASS, drills 45/45 | 16t 46 min 55 s + 18t 15 min 32 s = **62 min 51 s** | nothing else running on the machine: 2 min 51 s over the 60-min limit |
| 2f4582c (searches from guesses, one ngspice process per cell and corner; identical circuits once; the tool check) | 16t 625 passed; 18t 315 passed | 16t PASS, drills 54/54; 18t PASS, drills 45/45 | 16t 40 min 8 s + 18t 14 min 14 s, with the venv and the tool check **54 min 42 s** (the tests' CPU 107.5 min) | nothing else running on the machine (an 8-vCPU AMD EPYC VM): within the 60-min limit |
| 7512524 (the same but for an error message's format and one unit test) | 16t 630 passed; 18t 315 passed | 16t PASS, drills 54/54; 18t PASS, drills 45/45 | 16t 38 min 12 s + 18t 14 min 24 s, with the venv and the tool check **53 min 4 s** (the tests' CPU 104.1 min) | nothing else running on the machine (AMD EPYC VM): within the 60-min limit |
| e30bcd1 (leakage at gmin 1e-21, clock-pin power, min_pulse_width) | 16t 664 passed; 18t 336 passed | 16t PASS, drills 57/57; 18t PASS | 16t 48 min 34 s + 18t 16 min 29 s, in all **65 min 28 s** (the tests' CPU 128.5 min) | whether cores 2-7 were idle was not recorded: over the 60-min limit; `belt char`'s leakage operating point over the transient benches' circuits took 541 s of CPU in `test_library_and_kit_sets` |
| 2b5ce83 (`belt char`: leakage points in a session of their own) | 16t 664 passed; 18t 336 passed | 16t PASS; 18t PASS | 16t 44 min 27 s + 18t 16 min 18 s, in all **61 min 0 s** (CPU 119.8 min) | post-layout and datasheet runs and experiments on cores 2-7 for parts of it: over the limit |
| 42235ad (post-layout and datasheet FO4: one session per bench kind; drill-corners) | 16t 666 passed; 18t 338 passed | 16t PASS; 18t PASS | 16t 45 min 34 s + 18t 18 min 53 s, in all **64 min 45 s** (CPU 126.5 min) | an uncached 16-track Liberty run on cores 2-7 during the 18-track part (its tests' CPU 2208 s against 1912 s at 2b5ce83): over the limit |
| a357972 (one ngspice thread everywhere) | 16t 671 passed; 18t 338 passed | 16t PASS, drills 57/57; 18t PASS, drills 46/46 | 16t 49 min 5 s + 18t 16 min 30 s, in all **65 min 55 s** (CPU 128.7 min) | nothing else running but one 20-s ngspice timing on core 4: over the 60-min limit. The host was slower than at 2b5ce83: the same one-core ngspice deck took 18.7 s during that run and 22.4 s during this one; the same Liberty regeneration 3122 s of CPU against 2645 s |
| 305c792 (the re-measurement of every Liberty entry type; 48 Liberty drills, 45 of them new) | 16t 767 passed; 18t 415 passed | 16t PASS, drills 98/99, 1 listed miss; 18t PASS, drills 68/69, 1 listed miss | 16t 70 min 40 s + 18t 24 min 3 s, in all **95 min 12 s** (CPU 187 min) | nothing else running but short commands on cores 2-7: over the 60-min limit. The full re-measurement took 1083 s of CPU on 16 tracks (450 s at a357972) and 482 s on 18 tracks (126 s); tests whose code did not change took 30-68 % more CPU than at a357972 (the full-library DRC 151 s against 107 s, 121 s alone on one core after the run), and the Liberty regeneration 4233 s against 3122 s |

The suite regenerates and compares every committed file, all 16 corner files of both libraries
included; the uncached Liberty regeneration (16 corners, setup/hold searches included) is the
longest test and starts first. Its cost by step is in the README (*Characterization time*).
`make test` alone on a fresh clone works: `test: setup` creates the venv and every test builds
the GDS and extractions it needs under its own temp dir; the committed `lib/` views are the
references. (A race found on fresh 8-core clones before commit 1708d1e, two xdist workers writing
the same ngspice deck, is fixed: `belt/characterize.py` `run_session` takes the folder's lock
before writing its deck.)

## Cost of the planted faults

In the CI run of 305c792, the patch drills (`tests/test_drills.py::test_patch_drill_is_caught`)
took 810 s of test time and 689 s of CPU on 16 tracks (71 drills) and 308 s and 269 s on 18
tracks (47). A Liberty writer drill costs 2-52 s of CPU (48 drills on 16 tracks, 466 s in all;
27 on 18 tracks, 179 s): `belt liberty --from` writes the 16 corner files from the saved
characterization, and `belt remeasure --reuse` judges them against the saved re-measurement,
simulating only what the damaged files ask at points or stimuli the saved run did not (a
changed setup or hold is decided from the saved transients where they decide it; the dearest,
`liberty-constraint-rise-fall-swapped`, 52 s). The leakage-gmin drill costs most, 73 s (16
tracks) and 99 s (18 tracks) of CPU: it characterizes inv_1 again at three corners and
re-measures those files.
