// sky130_belt_sc_16t black-box stubs, written by `belt verilog --blackbox` from cells/belt.prs with configs/sky130.conf.
// Ports only (define USE_POWER_PINS for VPWR VGND VPB VNB); for synthesis and
// netlist reading (yosys read_verilog -lib). Do not edit: regenerate with `make verilog`.

`ifndef SKY130_BELT_SC_16T__BLACKBOX_V
`define SKY130_BELT_SC_16T__BLACKBOX_V

`timescale 1ns / 1ps
`default_nettype none
// inv_1: A<9> -> Y- ; ~A<18> -> Y+
(* blackbox *)
module sky130_belt_sc_16t__inv_1 (
    A,
    Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output Y;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// inv_2: A<18> -> Y- ; ~A<27> -> Y+
(* blackbox *)
module sky130_belt_sc_16t__inv_2 (
    A,
    Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output Y;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// inv_4: A<36> -> Y-{2} ; ~A<54> -> Y+{2}
(* blackbox *)
module sky130_belt_sc_16t__inv_4 (
    A,
    Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output Y;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// inv_8: A<72> -> Y-{6} ; ~A<180> -> Y+{6}
(* blackbox *)
module sky130_belt_sc_16t__inv_8 (
    A,
    Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output Y;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// inv_12: A<108> -> Y-{9} ; ~A<270> -> Y+{9}
(* blackbox *)
module sky130_belt_sc_16t__inv_12 (
    A,
    Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output Y;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// inv_16: A<144> -> Y-{12} ; ~A<360> -> Y+{12}
(* blackbox *)
module sky130_belt_sc_16t__inv_16 (
    A,
    Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output Y;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// buf_2: A<5> -> n1- ; ~A<12> -> n1+ ; n1<18> -> X- ; ~n1<27> -> X+
(* blackbox *)
module sky130_belt_sc_16t__buf_2 (
    A,
    X
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output X;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// buf_4: A<11> -> n1- ; ~A<11> -> n1+ ; n1<36> -> X-{2} ; ~n1<54> -> X+{2}
(* blackbox *)
module sky130_belt_sc_16t__buf_4 (
    A,
    X
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output X;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// buf_8: A<26> -> n1-{2} ; ~A<40> -> n1+{2} ; n1<72> -> X-{5} ; ~n1<144> -> X+{5}
(* blackbox *)
module sky130_belt_sc_16t__buf_8 (
    A,
    X
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output X;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// buf_12: A<35> -> n1-{3} ; ~A<53> -> n1+{3} ; n1<108> -> X-{9} ; ~n1<216> -> X+{9}
(* blackbox *)
module sky130_belt_sc_16t__buf_12 (
    A,
    X
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output X;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// buf_16: A<52> -> n1-{3} ; ~A<79> -> n1+{3} ; n1<144> -> X-{9} ; ~n1<252> -> X+{9}
(* blackbox *)
module sky130_belt_sc_16t__buf_16 (
    A,
    X
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output X;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// clkinv_4: A<36> -> Y-{4} ; ~A<108> -> Y+{4}
(* blackbox *)
module sky130_belt_sc_16t__clkinv_4 (
    A,
    Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output Y;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// clkinv_8: A<72> -> Y-{15} ; ~A<288> -> Y+{15}
(* blackbox *)
module sky130_belt_sc_16t__clkinv_8 (
    A,
    Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output Y;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// clkbuf_4: A<5> -> n1- ; ~A<15> -> n1+ ; n1<20> -> X-{2} ; ~n1<56> -> X+{2}
(* blackbox *)
module sky130_belt_sc_16t__clkbuf_4 (
    A,
    X
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output X;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// clkbuf_8: A<11> -> n1- ; ~A<27> -> n1+ ; n1<40> -> X-{4} ; ~n1<111> -> X+{4}
(* blackbox *)
module sky130_belt_sc_16t__clkbuf_8 (
    A,
    X
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output X;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// clkbuf_16: A<22> -> n1-{2} ; ~A<54> -> n1+{2} ; n1<81> -> X-{8} ; ~n1<222> -> X+{8}
(* blackbox *)
module sky130_belt_sc_16t__clkbuf_16 (
    A,
    X
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output X;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// inv_hvt_1: A<9> -> Y- ; ~A<22,hvt> -> Y+
(* blackbox *)
module sky130_belt_sc_16t__inv_hvt_1 (
    A,
    Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output Y;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// inv_hvt_2: A<18> -> Y- ; ~A<27,hvt> -> Y+
(* blackbox *)
module sky130_belt_sc_16t__inv_hvt_2 (
    A,
    Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output Y;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// inv_hvt_4: A<36> -> Y-{2} ; ~A<54,hvt> -> Y+{2}
(* blackbox *)
module sky130_belt_sc_16t__inv_hvt_4 (
    A,
    Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output Y;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// inv_hvt_8: A<72> -> Y-{4} ; ~A<108,hvt> -> Y+{4}
(* blackbox *)
module sky130_belt_sc_16t__inv_hvt_8 (
    A,
    Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output Y;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// inv_hvt_12: A<108> -> Y-{6} ; ~A<164,hvt> -> Y+{6}
(* blackbox *)
module sky130_belt_sc_16t__inv_hvt_12 (
    A,
    Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output Y;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// inv_hvt_16: A<144> -> Y-{8} ; ~A<216,hvt> -> Y+{8}
(* blackbox *)
module sky130_belt_sc_16t__inv_hvt_16 (
    A,
    Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output Y;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// buf_hvt_2: A<5> -> n1- ; ~A<12,hvt> -> n1+ ; n1<18> -> X- ; ~n1<27,hvt> -> X+
(* blackbox *)
module sky130_belt_sc_16t__buf_hvt_2 (
    A,
    X
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output X;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// buf_hvt_4: A<11> -> n1- ; ~A<11,hvt> -> n1+ ; n1<36> -> X-{2} ; ~n1<54,hvt> -> X+{2}
(* blackbox *)
module sky130_belt_sc_16t__buf_hvt_4 (
    A,
    X
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output X;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// buf_hvt_8: A<26> -> n1-{2} ; ~A<40,hvt> -> n1+{2} ; n1<72> -> X-{4} ; ~n1<108,hvt> -> X+{4}
(* blackbox *)
module sky130_belt_sc_16t__buf_hvt_8 (
    A,
    X
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output X;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// buf_hvt_12: A<35> -> n1-{3} ; ~A<53,hvt> -> n1+{3} ; n1<108> -> X-{6} ; ~n1<164,hvt> -> X+{6}
(* blackbox *)
module sky130_belt_sc_16t__buf_hvt_12 (
    A,
    X
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output X;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// buf_hvt_16: A<52> -> n1-{3} ; ~A<79,hvt> -> n1+{3} ; n1<144> -> X-{8} ; ~n1<216,hvt> -> X+{8}
(* blackbox *)
module sky130_belt_sc_16t__buf_hvt_16 (
    A,
    X
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output X;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// clkinv_hvt_4: A<36> -> Y-{5} ; ~A<126,hvt> -> Y+{5}
(* blackbox *)
module sky130_belt_sc_16t__clkinv_hvt_4 (
    A,
    Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output Y;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// clkinv_hvt_8: A<72> -> Y-{10} ; ~A<252,hvt> -> Y+{10}
(* blackbox *)
module sky130_belt_sc_16t__clkinv_hvt_8 (
    A,
    Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output Y;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// clkbuf_hvt_4: A<5> -> n1- ; ~A<16,hvt> -> n1+ ; n1<16> -> X-{2} ; ~n1<52,hvt> -> X+{2}
(* blackbox *)
module sky130_belt_sc_16t__clkbuf_hvt_4 (
    A,
    X
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output X;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// clkbuf_hvt_8: A<9> -> n1- ; ~A<28,hvt> -> n1+ ; n1<34> -> X-{5} ; ~n1<118,hvt> -> X+{5}
(* blackbox *)
module sky130_belt_sc_16t__clkbuf_hvt_8 (
    A,
    X
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output X;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// clkbuf_hvt_16: A<15> -> n1-{3} ; ~A<63,hvt> -> n1+{3} ; n1<59> -> X-{8} ; ~n1<206,hvt> -> X+{8}
(* blackbox *)
module sky130_belt_sc_16t__clkbuf_hvt_16 (
    A,
    X
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output X;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// nand2_1: B<12> & A<12> -> Y- ; ~B<16> | ~A<16> -> Y+
(* blackbox *)
module sky130_belt_sc_16t__nand2_1 (
    B,
    A,
    Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  B;
    input  A;
    output Y;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// nand2_2: B<24> & A<24> -> Y-{2} ; ~B<32> | ~A<32> -> Y+{2}
(* blackbox *)
module sky130_belt_sc_16t__nand2_2 (
    B,
    A,
    Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  B;
    input  A;
    output Y;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// nand2_4: B<48> & A<48> -> Y-{4} ; ~B<64> | ~A<64> -> Y+{4}
(* blackbox *)
module sky130_belt_sc_16t__nand2_4 (
    B,
    A,
    Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  B;
    input  A;
    output Y;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// nor2_1: A<9> | B<9> -> Y- ; ~A<27> & ~B<27> -> Y+
(* blackbox *)
module sky130_belt_sc_16t__nor2_1 (
    A,
    B,
    Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
    output Y;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// nor2_2: A<18> | B<18> -> Y-{2} ; ~A<54> & ~B<54> -> Y+{2}
(* blackbox *)
module sky130_belt_sc_16t__nor2_2 (
    A,
    B,
    Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
    output Y;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// nor2_4: A<36> | B<36> -> Y-{4} ; ~A<108> & ~B<108> -> Y+{4}
(* blackbox *)
module sky130_belt_sc_16t__nor2_4 (
    A,
    B,
    Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
    output Y;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// dfxtp_1: CLK => ckb- ; ckb => ck- ; [comb=1] D & ckb -> m- ; ~D & ~ck -> m+ ; m => mb- ; [comb=1] mb & ck -> s- ; ~mb & ~ckb -> s+ ; s => sb- ; s<9> -> Q- ; ~s<18> -> Q+
(* blackbox *)
module sky130_belt_sc_16t__dfxtp_1 (
    CLK,
    D,
    Q
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  CLK;
    input  D;
    output Q;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// dfxtp_2: CLK => ckb- ; ckb => ck- ; [comb=1] D & ckb -> m- ; ~D & ~ck -> m+ ; m => mb- ; [comb=1] mb & ck -> s- ; ~mb & ~ckb -> s+ ; s => sb- ; s<18> -> Q-{2} ; ~s<27> -> Q+{2}
(* blackbox *)
module sky130_belt_sc_16t__dfxtp_2 (
    CLK,
    D,
    Q
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  CLK;
    input  D;
    output Q;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// dlclkp_1: CLK => ckb- ; ckb => ck- ; [comb=1] GATE & ckb -> l- ; ~GATE & ~ck -> l+ ; l => lb- ; lb & CLK => g- ; g<9> -> GCLK- ; ~g<24> -> GCLK+
(* blackbox *)
module sky130_belt_sc_16t__dlclkp_1 (
    CLK,
    GATE,
    GCLK
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  CLK;
    input  GATE;
    output GCLK;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// dlclkp_2: CLK => ckb- ; ckb => ck- ; [comb=1] GATE & ckb -> l- ; ~GATE & ~ck -> l+ ; l => lb- ; lb<9> & CLK<9> => g- ; g<18> -> GCLK-{2} ; ~g<48> -> GCLK+{2}
(* blackbox *)
module sky130_belt_sc_16t__dlclkp_2 (
    CLK,
    GATE,
    GCLK
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  CLK;
    input  GATE;
    output GCLK;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// dlclkp_4: CLK => ckb- ; ckb => ck- ; [comb=1] GATE & ckb -> l- ; ~GATE & ~ck -> l+ ; l => lb- ; lb<18> & CLK<18> => g-{2} ; g<36> -> GCLK-{4} ; ~g<96> -> GCLK+{4}
(* blackbox *)
module sky130_belt_sc_16t__dlclkp_4 (
    CLK,
    GATE,
    GCLK
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  CLK;
    input  GATE;
    output GCLK;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// tap: no logic, power pins only
(* blackbox *)
module sky130_belt_sc_16t__tap (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// fill_1: no logic, power pins only
(* blackbox *)
module sky130_belt_sc_16t__fill_1 (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// fill_2: no logic, power pins only
(* blackbox *)
module sky130_belt_sc_16t__fill_2 (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// fill_4: no logic, power pins only
(* blackbox *)
module sky130_belt_sc_16t__fill_4 (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// decap_4: no logic, power pins only
(* blackbox *)
module sky130_belt_sc_16t__decap_4 (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// decap_8: no logic, power pins only
(* blackbox *)
module sky130_belt_sc_16t__decap_8 (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// tiehi: tie HI = 1
(* blackbox *)
module sky130_belt_sc_16t__tiehi (
    HI
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    output HI;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// tielo: tie LO = 0
(* blackbox *)
module sky130_belt_sc_16t__tielo (
    LO
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    output LO;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

// diode_2: antenna diode on DIODE, no function
(* blackbox *)
module sky130_belt_sc_16t__diode_2 (
    DIODE
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
    input  DIODE;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule

`default_nettype wire
`endif  // SKY130_BELT_SC_16T__BLACKBOX_V
