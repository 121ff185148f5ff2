# sky130_belt_sc_18t datasheets

Written by `belt datasheet` (`make datasheets`) from the extracted layouts, `lib/*.lib` and the FO4 bench; layout pictures rendered with the kit's layer colours.

| cell | function | area um2 | FO4 tt ps | kit cell | kit FO4 tt ps |
|---|---|---|---|---|---|
| [inv_1](inv_1.md) | (!A) | 8.446 | 83.8 | hd:inv_1 | 100.6 |
| [inv_4](inv_4.md) | (!A) | 11.26 | 72.9 | hd:inv_4 | 97.0 |
| [buf_2](buf_2.md) | (A) | 14.08 | 95.0 | hd:buf_2 | 126.0 |
| [buf_4](buf_4.md) | (A) | 16.89 | 102.5 | hd:buf_4 | 124.7 |
| [buf_8](buf_8.md) | (A) | 25.34 | 87.6 | hd:buf_8 | 110.3 |
| [clkbuf_4](clkbuf_4.md) | (A) | 16.89 | 102.1 | hd:clkbuf_4 | 134.2 |
| [clkbuf_8](clkbuf_8.md) | (A) | 22.52 | 104.5 | hd:clkbuf_8 | 127.7 |
| [inv_20](inv_20.md) | (!A) | 36.6 | 74.0 | hd:inv_16 | 95.9 |
| [inv_24](inv_24.md) | (!A) | 53.49 | 77.4 | hd:inv_16 | 95.9 |
| [inv_32](inv_32.md) | (!A) | 67.56 | 77.4 | hd:inv_16 | 95.9 |
| [buf_20](buf_20.md) | (A) | 42.23 | 86.2 | hd:buf_16 | 109.6 |
| [buf_24](buf_24.md) | (A) | 50.67 | 87.6 | hd:buf_16 | 109.6 |
| [buf_32](buf_32.md) | (A) | 61.93 | 85.8 | hd:buf_16 | 109.6 |
| [clkinv_20](clkinv_20.md) | (!A) | 45.04 | 77.6 | hd:clkinv_16 | 107.6 |
| [clkinv_24](clkinv_24.md) | (!A) | 53.49 | 77.4 | hd:clkinv_16 | 107.6 |
| [clkinv_32](clkinv_32.md) | (!A) | 67.56 | 77.4 | hd:clkinv_16 | 107.6 |
| [clkbuf_20](clkbuf_20.md) | (A) | 36.6 | 98.1 | hd:clkbuf_16 | 126.7 |
| [clkbuf_24](clkbuf_24.md) | (A) | 39.41 | 101.3 | hd:clkbuf_16 | 126.7 |
| [clkbuf_32](clkbuf_32.md) | (A) | 47.86 | 98.5 | hd:clkbuf_16 | 126.7 |

Physical cells (no timing; `dont_use` except the tie cells and the diode):

| cell | area um2 | Liberty |
|---|---|---|
| tap | 5.63 | dont_use |
| fill_1 | 2.815 | dont_use |
| fill_2 | 5.63 | dont_use |
| fill_4 | 11.26 | dont_use |
| decap_4 | 11.26 | dont_use |
| decap_8 | 22.52 | dont_use |
| tiehi | 11.26 | HI function "1" |
| tielo | 11.26 | LO function "0" |
| diode_2 | 5.63 | antenna diode (LEF CLASS CORE ANTENNACELL), input DIODE, no function |
