# sky130_belt_sc_16t datasheets

Written by `belt datasheet` (`make datasheets`) from the extracted layouts, `lib/*.lib` and the FO4 bench; layout pictures rendered with the kit's layer colours.

| cell | function | area um2 | FO4 tt ps | kit cell | kit FO4 tt ps |
|---|---|---|---|---|---|
| [inv_1](inv_1.md) | (!A) | 7.507 | 83.8 | hd:inv_1 | 100.6 |
| [inv_2](inv_2.md) | (!A) | 7.507 | 76.9 | hd:inv_2 | 94.9 |
| [inv_4](inv_4.md) | (!A) | 10.01 | 73.9 | hd:inv_4 | 97.0 |
| [inv_8](inv_8.md) | (!A) | 17.52 | 75.9 | hd:inv_8 | 97.0 |
| [inv_12](inv_12.md) | (!A) | 25.02 | 76.2 | hd:inv_12 | 97.0 |
| [inv_16](inv_16.md) | (!A) | 32.53 | 75.8 | hd:inv_16 | 95.9 |
| [buf_2](buf_2.md) | (A) | 12.51 | 94.5 | hd:buf_2 | 126.0 |
| [buf_4](buf_4.md) | (A) | 15.01 | 102.6 | hd:buf_4 | 124.7 |
| [buf_8](buf_8.md) | (A) | 25.02 | 89.3 | hd:buf_8 | 110.3 |
| [buf_12](buf_12.md) | (A) | 35.03 | 94.0 | hd:buf_12 | 110.1 |
| [buf_16](buf_16.md) | (A) | 35.03 | 86.1 | hd:buf_16 | 109.6 |
| [clkinv_4](clkinv_4.md) | (!A) | 12.51 | 80.9 | hd:clkinv_4 | 109.7 |
| [clkinv_8](clkinv_8.md) | (!A) | 40.04 | 83.6 | hd:clkinv_8 | 109.4 |
| [clkbuf_4](clkbuf_4.md) | (A) | 15.01 | 102.3 | hd:clkbuf_4 | 134.2 |
| [clkbuf_8](clkbuf_8.md) | (A) | 20.02 | 100.9 | hd:clkbuf_8 | 127.7 |
| [clkbuf_16](clkbuf_16.md) | (A) | 32.53 | 97.7 | hd:clkbuf_16 | 126.7 |
| [inv_hvt_1](inv_hvt_1.md) | (!A) | 7.507 | 96.1 | hd:inv_1 | 100.6 |
| [inv_hvt_2](inv_hvt_2.md) | (!A) | 7.507 | 90.4 | hd:inv_2 | 94.9 |
| [inv_hvt_4](inv_hvt_4.md) | (!A) | 10.01 | 87.0 | hd:inv_4 | 97.0 |
| [inv_hvt_8](inv_hvt_8.md) | (!A) | 12.51 | 86.0 | hd:inv_8 | 97.0 |
| [inv_hvt_12](inv_hvt_12.md) | (!A) | 17.52 | 85.8 | hd:inv_12 | 97.0 |
| [inv_hvt_16](inv_hvt_16.md) | (!A) | 22.52 | 85.9 | hd:inv_16 | 95.9 |
| [buf_hvt_2](buf_hvt_2.md) | (A) | 12.51 | 110.5 | hd:buf_2 | 126.0 |
| [buf_hvt_4](buf_hvt_4.md) | (A) | 15.01 | 124.1 | hd:buf_4 | 124.7 |
| [buf_hvt_8](buf_hvt_8.md) | (A) | 22.52 | 100.1 | hd:buf_8 | 110.3 |
| [buf_hvt_12](buf_hvt_12.md) | (A) | 27.53 | 103.7 | hd:buf_12 | 110.1 |
| [buf_hvt_16](buf_hvt_16.md) | (A) | 32.53 | 99.2 | hd:buf_16 | 109.6 |
| [clkinv_hvt_4](clkinv_hvt_4.md) | (!A) | 15.01 | 97.9 | hd:clkinv_4 | 109.7 |
| [clkinv_hvt_8](clkinv_hvt_8.md) | (!A) | 27.53 | 96.9 | hd:clkinv_8 | 109.4 |
| [clkbuf_hvt_4](clkbuf_hvt_4.md) | (A) | 15.01 | 114.8 | hd:clkbuf_4 | 134.2 |
| [clkbuf_hvt_8](clkbuf_hvt_8.md) | (A) | 22.52 | 126.1 | hd:clkbuf_8 | 127.7 |
| [clkbuf_hvt_16](clkbuf_hvt_16.md) | (A) | 32.53 | 115.3 | hd:clkbuf_16 | 126.7 |
| [nand2_1](nand2_1.md) | Y = (!B&!A | !B&A | B&!A) | 10.01 | - | hd:nand2_1 | - (reports/seq_vs_kit.md) |
| [nand2_2](nand2_2.md) | Y = (!B&!A | !B&A | B&!A) | 15.01 | - | hd:nand2_2 | - (reports/seq_vs_kit.md) |
| [nand2_4](nand2_4.md) | Y = (!B&!A | !B&A | B&!A) | 25.02 | - | hd:nand2_4 | - (reports/seq_vs_kit.md) |
| [nor2_1](nor2_1.md) | Y = (!A&!B) | 10.01 | - | hd:nor2_1 | - (reports/seq_vs_kit.md) |
| [nor2_2](nor2_2.md) | Y = (!A&!B) | 15.01 | - | hd:nor2_2 | - (reports/seq_vs_kit.md) |
| [nor2_4](nor2_4.md) | Y = (!A&!B) | 25.02 | - | hd:nor2_4 | - (reports/seq_vs_kit.md) |
| [dfxtp_1](dfxtp_1.md) | positive-edge D flip-flop (clock CLK, data D) | 55.05 | - | hd:dfxtp_1 | - (reports/seq_vs_kit.md) |
| [dfxtp_2](dfxtp_2.md) | positive-edge D flip-flop (clock CLK, data D) | 57.56 | - | hd:dfxtp_2 | - (reports/seq_vs_kit.md) |
| [dlclkp_1](dlclkp_1.md) | integrated clock gate: enable latched while the clock is low, output = clock AND latched enable (latch_posedge) (clock CLK, data GATE) | 42.54 | - | hd:dlclkp_1 | - (reports/seq_vs_kit.md) |
| [dlclkp_2](dlclkp_2.md) | integrated clock gate: enable latched while the clock is low, output = clock AND latched enable (latch_posedge) (clock CLK, data GATE) | 45.04 | - | hd:dlclkp_2 | - (reports/seq_vs_kit.md) |
| [dlclkp_4](dlclkp_4.md) | integrated clock gate: enable latched while the clock is low, output = clock AND latched enable (latch_posedge) (clock CLK, data GATE) | 55.05 | - | hd:dlclkp_4 | - (reports/seq_vs_kit.md) |

Physical cells (no timing; `dont_use` except the tie cells and the diode):

| cell | area um2 | Liberty |
|---|---|---|
| tap | 5.005 | dont_use |
| fill_1 | 2.502 | dont_use |
| fill_2 | 5.005 | dont_use |
| fill_4 | 10.01 | dont_use |
| decap_4 | 10.01 | dont_use |
| decap_8 | 20.02 | dont_use |
| tiehi | 10.01 | HI function "1" |
| tielo | 10.01 | LO function "0" |
| diode_2 | 5.005 | antenna diode (LEF CLASS CORE ANTENNACELL), input DIODE, no function |
