// repair_design case, 18 tracks (tests/test_repair.py, BELT_LIB=18t): inv_1 driving an output port that carries 1 pF
// (belt_repair_port.sdc), a load the largest drives are for.
module belt_repair_port (in, out);
  input in;
  output out;
  sky130_belt_sc_18t__inv_1 d_port (.A(in), .Y(out));
endmodule
