// A clock tree and a data path of BELT 18-track cells for the OpenSTA report_power check
// (tests/test_views.py, BELT_LIB=18t); belt_power.sdc gives the clock and the input activity.
module belt_power (clk, in, clk_out, out, hi, lo);
  input clk, in;
  output [3:0] clk_out;
  output out, hi, lo;
  wire c1, c2, d1, d2, d3;
  sky130_belt_sc_18t__clkbuf_4 c_root (.A(clk), .X(c1));
  sky130_belt_sc_18t__clkinv_20 c_inv (.A(c1), .Y(c2));
  sky130_belt_sc_18t__clkbuf_32 c_leaf0 (.A(c2), .X(clk_out[0]));
  sky130_belt_sc_18t__clkbuf_24 c_leaf1 (.A(c2), .X(clk_out[1]));
  sky130_belt_sc_18t__clkinv_24 c_leaf2 (.A(c2), .Y(clk_out[2]));
  sky130_belt_sc_18t__buf_20 c_leaf3 (.A(c2), .X(clk_out[3]));
  sky130_belt_sc_18t__inv_1 u1 (.A(in), .Y(d1));
  sky130_belt_sc_18t__buf_4 u2 (.A(d1), .X(d2));
  sky130_belt_sc_18t__inv_24 u3 (.A(d2), .Y(d3));
  sky130_belt_sc_18t__buf_2 u4 (.A(d3), .X(out));
  sky130_belt_sc_18t__tiehi t1 (.HI(hi));
  sky130_belt_sc_18t__tielo t2 (.LO(lo));
endmodule
