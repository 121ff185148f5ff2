# LVS report (Magic extraction + netgen)

Layout `build/gds/sky130_belt_sc_16t.gds` vs reference `lib/sky130_belt_sc_16t.cdl`; netgen setup `sky130A_setup.tcl`.
Pass = the CDL's `.subckt` ports in the library's order (the Verilog module's, `lib/sky130_belt_sc_16t.v`), the ports joined in the layout (0-ohm resistors from `ext2spice short resistor`) the ones the CDL joins, and a complete netgen report ending `Final result: Circuits match uniquely` with no `Property errors were found` and no pin-matching failure; a cell with no devices in the CDL passes only if Magic extracts no device.
Property tolerances, read from the setup file: diode_pw2nd_05v5: area 2 %, perim 2 %; nfet_01v8, pfet_01v8, pfet_01v8_hvt, special_nfet_01v8: l 1 %, w 1 %.

**52/52 pass.** Wall times: `build/timing/lvs.md` (they change from run to run).

| cell | verdict | devices layout / CDL | detail |
|---|---|---|---|
| sky130_belt_sc_16t__inv_1 | pass | 2 / 2 | match uniquely |
| sky130_belt_sc_16t__inv_2 | pass | 2 / 2 | match uniquely |
| sky130_belt_sc_16t__inv_4 | pass | 4 / 4 | match uniquely |
| sky130_belt_sc_16t__inv_8 | pass | 12 / 12 | match uniquely |
| sky130_belt_sc_16t__inv_12 | pass | 18 / 18 | match uniquely |
| sky130_belt_sc_16t__inv_16 | pass | 24 / 24 | match uniquely |
| sky130_belt_sc_16t__buf_2 | pass | 4 / 4 | match uniquely |
| sky130_belt_sc_16t__buf_4 | pass | 6 / 6 | match uniquely |
| sky130_belt_sc_16t__buf_8 | pass | 14 / 14 | match uniquely |
| sky130_belt_sc_16t__buf_12 | pass | 24 / 24 | match uniquely |
| sky130_belt_sc_16t__buf_16 | pass | 24 / 24 | match uniquely |
| sky130_belt_sc_16t__clkinv_4 | pass | 8 / 8 | match uniquely |
| sky130_belt_sc_16t__clkinv_8 | pass | 30 / 30 | match uniquely |
| sky130_belt_sc_16t__clkbuf_4 | pass | 6 / 6 | match uniquely |
| sky130_belt_sc_16t__clkbuf_8 | pass | 10 / 10 | match uniquely |
| sky130_belt_sc_16t__clkbuf_16 | pass | 20 / 20 | match uniquely |
| sky130_belt_sc_16t__inv_hvt_1 | pass | 2 / 2 | match uniquely |
| sky130_belt_sc_16t__inv_hvt_2 | pass | 2 / 2 | match uniquely |
| sky130_belt_sc_16t__inv_hvt_4 | pass | 4 / 4 | match uniquely |
| sky130_belt_sc_16t__inv_hvt_8 | pass | 8 / 8 | match uniquely |
| sky130_belt_sc_16t__inv_hvt_12 | pass | 12 / 12 | match uniquely |
| sky130_belt_sc_16t__inv_hvt_16 | pass | 16 / 16 | match uniquely |
| sky130_belt_sc_16t__buf_hvt_2 | pass | 4 / 4 | match uniquely |
| sky130_belt_sc_16t__buf_hvt_4 | pass | 6 / 6 | match uniquely |
| sky130_belt_sc_16t__buf_hvt_8 | pass | 12 / 12 | match uniquely |
| sky130_belt_sc_16t__buf_hvt_12 | pass | 18 / 18 | match uniquely |
| sky130_belt_sc_16t__buf_hvt_16 | pass | 22 / 22 | match uniquely |
| sky130_belt_sc_16t__clkinv_hvt_4 | pass | 10 / 10 | match uniquely |
| sky130_belt_sc_16t__clkinv_hvt_8 | pass | 20 / 20 | match uniquely |
| sky130_belt_sc_16t__clkbuf_hvt_4 | pass | 6 / 6 | match uniquely |
| sky130_belt_sc_16t__clkbuf_hvt_8 | pass | 12 / 12 | match uniquely |
| sky130_belt_sc_16t__clkbuf_hvt_16 | pass | 22 / 22 | match uniquely |
| sky130_belt_sc_16t__nand2_1 | pass | 4 / 4 | match uniquely |
| sky130_belt_sc_16t__nand2_2 | pass | 8 / 8 | match uniquely |
| sky130_belt_sc_16t__nand2_4 | pass | 16 / 16 | match uniquely |
| sky130_belt_sc_16t__nor2_1 | pass | 4 / 4 | match uniquely |
| sky130_belt_sc_16t__nor2_2 | pass | 8 / 8 | match uniquely |
| sky130_belt_sc_16t__nor2_4 | pass | 16 / 16 | match uniquely |
| sky130_belt_sc_16t__dfxtp_1 | pass | 26 / 26 | match uniquely |
| sky130_belt_sc_16t__dfxtp_2 | pass | 28 / 28 | match uniquely |
| sky130_belt_sc_16t__dlclkp_1 | pass | 20 / 20 | match uniquely |
| sky130_belt_sc_16t__dlclkp_2 | pass | 22 / 22 | match uniquely |
| sky130_belt_sc_16t__dlclkp_4 | pass | 30 / 30 | match uniquely |
| sky130_belt_sc_16t__tap | pass | 0 / 0 | no devices; joins VPWR=VPB, VGND=VNB as the CDL |
| sky130_belt_sc_16t__fill_1 | pass | 0 / 0 | no devices |
| sky130_belt_sc_16t__fill_2 | pass | 0 / 0 | no devices |
| sky130_belt_sc_16t__fill_4 | pass | 0 / 0 | no devices |
| sky130_belt_sc_16t__tiehi | pass | 2 / 2 | match uniquely |
| sky130_belt_sc_16t__tielo | pass | 2 / 2 | match uniquely |
| sky130_belt_sc_16t__decap_4 | pass | 2 / 2 | match uniquely |
| sky130_belt_sc_16t__decap_8 | pass | 2 / 2 | match uniquely |
| sky130_belt_sc_16t__diode_2 | pass | 1 / 1 | match uniquely |

Extraction settings used by `belt extract` (build/extract/):

- `lvs`: ext2spice lvs (no parasitics), short resistor (two ports joined in the layout are written as a 0-ohm resistor between them, not merged into one port)
- `c`: cthresh 0 (every substrate and coupling capacitance), no resistance
- `rc`: extresist all (default tolerance), cthresh 0, rthresh 0
