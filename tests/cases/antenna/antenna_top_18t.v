// Antenna test design, 18 tracks (tests/test_antenna.py, BELT_LIB=18t): input port `a` drives one inv_1 over a wire whose
// length the Tcl script sets (the inverter is placed that far from the left edge, where `a` is).
module antenna_top (a, y);
  input a;
  output y;
  sky130_belt_sc_18t__inv_1 u1 (.A(a), .Y(y));
endmodule
