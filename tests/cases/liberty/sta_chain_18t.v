// A chain of BELT 18-track cells for the OpenSTA check (tests/test_liberty.py, BELT_LIB=18t).
module belt_chain (in, out, hi, lo);
  input in;
  output out, hi, lo;
  wire n1, n2, n3, n4;
  sky130_belt_sc_18t__inv_1 u1 (.A(in), .Y(n1));
  sky130_belt_sc_18t__buf_4 u2 (.A(n1), .X(n2));
  sky130_belt_sc_18t__clkinv_20 u3 (.A(n2), .Y(n3));
  sky130_belt_sc_18t__clkbuf_8 u4 (.A(n3), .X(n4));
  sky130_belt_sc_18t__inv_32 u5 (.A(n4), .Y(out));
  sky130_belt_sc_18t__tiehi t1 (.HI(hi));
  sky130_belt_sc_18t__tielo t2 (.LO(lo));
endmodule
