// sky130_belt_sc_18t black-box stubs, written by `belt verilog --blackbox` from cells/belt_18t.prs with configs/sky130.conf.
// Ports only (define USE_POWER_PINS for VPWR VGND VPB VNB); for synthesis and
// netlist reading (yosys read_verilog -lib). Do not edit: regenerate with `make verilog`.

`ifndef SKY130_BELT_SC_18T__BLACKBOX_V
`define SKY130_BELT_SC_18T__BLACKBOX_V

`timescale 1ns / 1ps
`default_nettype none
// inv_1: A<9> -> Y- ; ~A<18> -> Y+
(* blackbox *)
module sky130_belt_sc_18t__inv_1 (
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

// inv_4: A<36> -> Y-{2} ; ~A<72> -> Y+{2}
(* blackbox *)
module sky130_belt_sc_18t__inv_4 (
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

// buf_2: A<5> -> n1- ; ~A<12> -> n1+ ; n1<18> -> X- ; ~n1<31> -> X+
(* blackbox *)
module sky130_belt_sc_18t__buf_2 (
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
module sky130_belt_sc_18t__buf_4 (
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

// buf_8: A<26> -> n1-{2} ; ~A<40> -> n1+{2} ; n1<72> -> X-{4} ; ~n1<144> -> X+{4}
(* blackbox *)
module sky130_belt_sc_18t__buf_8 (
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

// clkbuf_4: A<5> -> n1- ; ~A<15> -> n1+ ; n1<20> -> X-{2} ; ~n1<56> -> X+{2}
(* blackbox *)
module sky130_belt_sc_18t__clkbuf_4 (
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

// clkbuf_8: A<11> -> n1- ; ~A<27> -> n1+ ; n1<45> -> X-{4} ; ~n1<125> -> X+{4}
(* blackbox *)
module sky130_belt_sc_18t__clkbuf_8 (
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

// inv_20: A<180> -> Y-{12} ; ~A<448> -> Y+{12}
(* blackbox *)
module sky130_belt_sc_18t__inv_20 (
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

// inv_24: A<216> -> Y-{18} ; ~A<648> -> Y+{18}
(* blackbox *)
module sky130_belt_sc_18t__inv_24 (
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

// inv_32: A<288> -> Y-{24} ; ~A<864> -> Y+{24}
(* blackbox *)
module sky130_belt_sc_18t__inv_32 (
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

// buf_20: A<55> -> n1-{3} ; ~A<110> -> n1+{3} ; n1<180> -> X-{10} ; ~n1<360> -> X+{10}
(* blackbox *)
module sky130_belt_sc_18t__buf_20 (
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

// buf_24: A<56> -> n1-{4} ; ~A<140> -> n1+{4} ; n1<216> -> X-{12} ; ~n1<432> -> X+{12}
(* blackbox *)
module sky130_belt_sc_18t__buf_24 (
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

// buf_32: A<88> -> n1-{5} ; ~A<176> -> n1+{5} ; n1<288> -> X-{15} ; ~n1<576> -> X+{15}
(* blackbox *)
module sky130_belt_sc_18t__buf_32 (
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

// clkinv_20: A<180> -> Y-{15} ; ~A<540> -> Y+{15}
(* blackbox *)
module sky130_belt_sc_18t__clkinv_20 (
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

// clkinv_24: A<216> -> Y-{18} ; ~A<648> -> Y+{18}
(* blackbox *)
module sky130_belt_sc_18t__clkinv_24 (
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

// clkinv_32: A<288> -> Y-{24} ; ~A<864> -> Y+{24}
(* blackbox *)
module sky130_belt_sc_18t__clkinv_32 (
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

// clkbuf_20: A<24> -> n1-{2} ; ~A<72> -> n1+{2} ; n1<95> -> X-{8} ; ~n1<285> -> X+{8}
(* blackbox *)
module sky130_belt_sc_18t__clkbuf_20 (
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

// clkbuf_24: A<28> -> n1-{3} ; ~A<85> -> n1+{3} ; n1<114> -> X-{9} ; ~n1<341> -> X+{9}
(* blackbox *)
module sky130_belt_sc_18t__clkbuf_24 (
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

// clkbuf_32: A<38> -> n1-{3} ; ~A<114> -> n1+{3} ; n1<151> -> X-{12} ; ~n1<455> -> X+{12}
(* blackbox *)
module sky130_belt_sc_18t__clkbuf_32 (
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

// tap: no logic, power pins only
(* blackbox *)
module sky130_belt_sc_18t__tap (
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
module sky130_belt_sc_18t__fill_1 (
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
module sky130_belt_sc_18t__fill_2 (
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
module sky130_belt_sc_18t__fill_4 (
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
module sky130_belt_sc_18t__decap_4 (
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
module sky130_belt_sc_18t__decap_8 (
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
module sky130_belt_sc_18t__tiehi (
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
module sky130_belt_sc_18t__tielo (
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
module sky130_belt_sc_18t__diode_2 (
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
`endif  // SKY130_BELT_SC_18T__BLACKBOX_V
