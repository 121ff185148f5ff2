// sky130_belt_sc_16t Verilog models, written by `belt verilog` from cells/belt.prs with configs/sky130.conf.
// Functions are derived from the transistor networks. Define USE_POWER_PINS for
// VPWR VGND VPB VNB ports (outputs are x unless VPWR = 1 and VGND = 0). Specify
// delays are zero; real timing comes from Liberty/SDF.
// Do not edit: regenerate with `make verilog`.

`ifndef SKY130_BELT_SC_16T_V
`define SKY130_BELT_SC_16T_V

`timescale 1ns / 1ps
`default_nettype none
// inv_1: A<9> -> Y- ; ~A<18> -> Y+
`celldefine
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
    wire f_Y;
    wire pg_Y;
    not g_Y (f_Y, A);
    assign pg_Y = (VPWR === 1'b1 && VGND === 1'b0) ? f_Y : 1'bx;
    buf b_Y (Y, pg_Y);
`ifndef SYNTHESIS
    specify
        (A -=> Y) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// inv_2: A<18> -> Y- ; ~A<27> -> Y+
`celldefine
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
    wire f_Y;
    wire pg_Y;
    not g_Y (f_Y, A);
    assign pg_Y = (VPWR === 1'b1 && VGND === 1'b0) ? f_Y : 1'bx;
    buf b_Y (Y, pg_Y);
`ifndef SYNTHESIS
    specify
        (A -=> Y) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// inv_4: A<36> -> Y-{2} ; ~A<54> -> Y+{2}
`celldefine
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
    wire f_Y;
    wire pg_Y;
    not g_Y (f_Y, A);
    assign pg_Y = (VPWR === 1'b1 && VGND === 1'b0) ? f_Y : 1'bx;
    buf b_Y (Y, pg_Y);
`ifndef SYNTHESIS
    specify
        (A -=> Y) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// inv_8: A<72> -> Y-{6} ; ~A<180> -> Y+{6}
`celldefine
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
    wire f_Y;
    wire pg_Y;
    not g_Y (f_Y, A);
    assign pg_Y = (VPWR === 1'b1 && VGND === 1'b0) ? f_Y : 1'bx;
    buf b_Y (Y, pg_Y);
`ifndef SYNTHESIS
    specify
        (A -=> Y) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// inv_12: A<108> -> Y-{9} ; ~A<270> -> Y+{9}
`celldefine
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
    wire f_Y;
    wire pg_Y;
    not g_Y (f_Y, A);
    assign pg_Y = (VPWR === 1'b1 && VGND === 1'b0) ? f_Y : 1'bx;
    buf b_Y (Y, pg_Y);
`ifndef SYNTHESIS
    specify
        (A -=> Y) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// inv_16: A<144> -> Y-{12} ; ~A<360> -> Y+{12}
`celldefine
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
    wire f_Y;
    wire pg_Y;
    not g_Y (f_Y, A);
    assign pg_Y = (VPWR === 1'b1 && VGND === 1'b0) ? f_Y : 1'bx;
    buf b_Y (Y, pg_Y);
`ifndef SYNTHESIS
    specify
        (A -=> Y) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// buf_2: A<5> -> n1- ; ~A<12> -> n1+ ; n1<18> -> X- ; ~n1<27> -> X+
`celldefine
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
    wire n1;
    wire f_X;
    wire pg_X;
    not g_n1 (n1, A);
    not g_X (f_X, n1);
    assign pg_X = (VPWR === 1'b1 && VGND === 1'b0) ? f_X : 1'bx;
    buf b_X (X, pg_X);
`ifndef SYNTHESIS
    specify
        (A +=> X) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// buf_4: A<11> -> n1- ; ~A<11> -> n1+ ; n1<36> -> X-{2} ; ~n1<54> -> X+{2}
`celldefine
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
    wire n1;
    wire f_X;
    wire pg_X;
    not g_n1 (n1, A);
    not g_X (f_X, n1);
    assign pg_X = (VPWR === 1'b1 && VGND === 1'b0) ? f_X : 1'bx;
    buf b_X (X, pg_X);
`ifndef SYNTHESIS
    specify
        (A +=> X) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// buf_8: A<26> -> n1-{2} ; ~A<40> -> n1+{2} ; n1<72> -> X-{5} ; ~n1<144> -> X+{5}
`celldefine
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
    wire n1;
    wire f_X;
    wire pg_X;
    not g_n1 (n1, A);
    not g_X (f_X, n1);
    assign pg_X = (VPWR === 1'b1 && VGND === 1'b0) ? f_X : 1'bx;
    buf b_X (X, pg_X);
`ifndef SYNTHESIS
    specify
        (A +=> X) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// buf_12: A<35> -> n1-{3} ; ~A<53> -> n1+{3} ; n1<108> -> X-{9} ; ~n1<216> -> X+{9}
`celldefine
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
    wire n1;
    wire f_X;
    wire pg_X;
    not g_n1 (n1, A);
    not g_X (f_X, n1);
    assign pg_X = (VPWR === 1'b1 && VGND === 1'b0) ? f_X : 1'bx;
    buf b_X (X, pg_X);
`ifndef SYNTHESIS
    specify
        (A +=> X) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// buf_16: A<52> -> n1-{3} ; ~A<79> -> n1+{3} ; n1<144> -> X-{9} ; ~n1<252> -> X+{9}
`celldefine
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
    wire n1;
    wire f_X;
    wire pg_X;
    not g_n1 (n1, A);
    not g_X (f_X, n1);
    assign pg_X = (VPWR === 1'b1 && VGND === 1'b0) ? f_X : 1'bx;
    buf b_X (X, pg_X);
`ifndef SYNTHESIS
    specify
        (A +=> X) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// clkinv_4: A<36> -> Y-{4} ; ~A<108> -> Y+{4}
`celldefine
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
    wire f_Y;
    wire pg_Y;
    not g_Y (f_Y, A);
    assign pg_Y = (VPWR === 1'b1 && VGND === 1'b0) ? f_Y : 1'bx;
    buf b_Y (Y, pg_Y);
`ifndef SYNTHESIS
    specify
        (A -=> Y) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// clkinv_8: A<72> -> Y-{15} ; ~A<288> -> Y+{15}
`celldefine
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
    wire f_Y;
    wire pg_Y;
    not g_Y (f_Y, A);
    assign pg_Y = (VPWR === 1'b1 && VGND === 1'b0) ? f_Y : 1'bx;
    buf b_Y (Y, pg_Y);
`ifndef SYNTHESIS
    specify
        (A -=> Y) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// clkbuf_4: A<5> -> n1- ; ~A<15> -> n1+ ; n1<20> -> X-{2} ; ~n1<56> -> X+{2}
`celldefine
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
    wire n1;
    wire f_X;
    wire pg_X;
    not g_n1 (n1, A);
    not g_X (f_X, n1);
    assign pg_X = (VPWR === 1'b1 && VGND === 1'b0) ? f_X : 1'bx;
    buf b_X (X, pg_X);
`ifndef SYNTHESIS
    specify
        (A +=> X) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// clkbuf_8: A<11> -> n1- ; ~A<27> -> n1+ ; n1<40> -> X-{4} ; ~n1<111> -> X+{4}
`celldefine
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
    wire n1;
    wire f_X;
    wire pg_X;
    not g_n1 (n1, A);
    not g_X (f_X, n1);
    assign pg_X = (VPWR === 1'b1 && VGND === 1'b0) ? f_X : 1'bx;
    buf b_X (X, pg_X);
`ifndef SYNTHESIS
    specify
        (A +=> X) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// clkbuf_16: A<22> -> n1-{2} ; ~A<54> -> n1+{2} ; n1<81> -> X-{8} ; ~n1<222> -> X+{8}
`celldefine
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
    wire n1;
    wire f_X;
    wire pg_X;
    not g_n1 (n1, A);
    not g_X (f_X, n1);
    assign pg_X = (VPWR === 1'b1 && VGND === 1'b0) ? f_X : 1'bx;
    buf b_X (X, pg_X);
`ifndef SYNTHESIS
    specify
        (A +=> X) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// inv_hvt_1: A<9> -> Y- ; ~A<22,hvt> -> Y+
`celldefine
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
    wire f_Y;
    wire pg_Y;
    not g_Y (f_Y, A);
    assign pg_Y = (VPWR === 1'b1 && VGND === 1'b0) ? f_Y : 1'bx;
    buf b_Y (Y, pg_Y);
`ifndef SYNTHESIS
    specify
        (A -=> Y) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// inv_hvt_2: A<18> -> Y- ; ~A<27,hvt> -> Y+
`celldefine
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
    wire f_Y;
    wire pg_Y;
    not g_Y (f_Y, A);
    assign pg_Y = (VPWR === 1'b1 && VGND === 1'b0) ? f_Y : 1'bx;
    buf b_Y (Y, pg_Y);
`ifndef SYNTHESIS
    specify
        (A -=> Y) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// inv_hvt_4: A<36> -> Y-{2} ; ~A<54,hvt> -> Y+{2}
`celldefine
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
    wire f_Y;
    wire pg_Y;
    not g_Y (f_Y, A);
    assign pg_Y = (VPWR === 1'b1 && VGND === 1'b0) ? f_Y : 1'bx;
    buf b_Y (Y, pg_Y);
`ifndef SYNTHESIS
    specify
        (A -=> Y) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// inv_hvt_8: A<72> -> Y-{4} ; ~A<108,hvt> -> Y+{4}
`celldefine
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
    wire f_Y;
    wire pg_Y;
    not g_Y (f_Y, A);
    assign pg_Y = (VPWR === 1'b1 && VGND === 1'b0) ? f_Y : 1'bx;
    buf b_Y (Y, pg_Y);
`ifndef SYNTHESIS
    specify
        (A -=> Y) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// inv_hvt_12: A<108> -> Y-{6} ; ~A<164,hvt> -> Y+{6}
`celldefine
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
    wire f_Y;
    wire pg_Y;
    not g_Y (f_Y, A);
    assign pg_Y = (VPWR === 1'b1 && VGND === 1'b0) ? f_Y : 1'bx;
    buf b_Y (Y, pg_Y);
`ifndef SYNTHESIS
    specify
        (A -=> Y) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// inv_hvt_16: A<144> -> Y-{8} ; ~A<216,hvt> -> Y+{8}
`celldefine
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
    wire f_Y;
    wire pg_Y;
    not g_Y (f_Y, A);
    assign pg_Y = (VPWR === 1'b1 && VGND === 1'b0) ? f_Y : 1'bx;
    buf b_Y (Y, pg_Y);
`ifndef SYNTHESIS
    specify
        (A -=> Y) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// buf_hvt_2: A<5> -> n1- ; ~A<12,hvt> -> n1+ ; n1<18> -> X- ; ~n1<27,hvt> -> X+
`celldefine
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
    wire n1;
    wire f_X;
    wire pg_X;
    not g_n1 (n1, A);
    not g_X (f_X, n1);
    assign pg_X = (VPWR === 1'b1 && VGND === 1'b0) ? f_X : 1'bx;
    buf b_X (X, pg_X);
`ifndef SYNTHESIS
    specify
        (A +=> X) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// buf_hvt_4: A<11> -> n1- ; ~A<11,hvt> -> n1+ ; n1<36> -> X-{2} ; ~n1<54,hvt> -> X+{2}
`celldefine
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
    wire n1;
    wire f_X;
    wire pg_X;
    not g_n1 (n1, A);
    not g_X (f_X, n1);
    assign pg_X = (VPWR === 1'b1 && VGND === 1'b0) ? f_X : 1'bx;
    buf b_X (X, pg_X);
`ifndef SYNTHESIS
    specify
        (A +=> X) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// buf_hvt_8: A<26> -> n1-{2} ; ~A<40,hvt> -> n1+{2} ; n1<72> -> X-{4} ; ~n1<108,hvt> -> X+{4}
`celldefine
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
    wire n1;
    wire f_X;
    wire pg_X;
    not g_n1 (n1, A);
    not g_X (f_X, n1);
    assign pg_X = (VPWR === 1'b1 && VGND === 1'b0) ? f_X : 1'bx;
    buf b_X (X, pg_X);
`ifndef SYNTHESIS
    specify
        (A +=> X) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// buf_hvt_12: A<35> -> n1-{3} ; ~A<53,hvt> -> n1+{3} ; n1<108> -> X-{6} ; ~n1<164,hvt> -> X+{6}
`celldefine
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
    wire n1;
    wire f_X;
    wire pg_X;
    not g_n1 (n1, A);
    not g_X (f_X, n1);
    assign pg_X = (VPWR === 1'b1 && VGND === 1'b0) ? f_X : 1'bx;
    buf b_X (X, pg_X);
`ifndef SYNTHESIS
    specify
        (A +=> X) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// buf_hvt_16: A<52> -> n1-{3} ; ~A<79,hvt> -> n1+{3} ; n1<144> -> X-{8} ; ~n1<216,hvt> -> X+{8}
`celldefine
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
    wire n1;
    wire f_X;
    wire pg_X;
    not g_n1 (n1, A);
    not g_X (f_X, n1);
    assign pg_X = (VPWR === 1'b1 && VGND === 1'b0) ? f_X : 1'bx;
    buf b_X (X, pg_X);
`ifndef SYNTHESIS
    specify
        (A +=> X) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// clkinv_hvt_4: A<36> -> Y-{5} ; ~A<126,hvt> -> Y+{5}
`celldefine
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
    wire f_Y;
    wire pg_Y;
    not g_Y (f_Y, A);
    assign pg_Y = (VPWR === 1'b1 && VGND === 1'b0) ? f_Y : 1'bx;
    buf b_Y (Y, pg_Y);
`ifndef SYNTHESIS
    specify
        (A -=> Y) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// clkinv_hvt_8: A<72> -> Y-{10} ; ~A<252,hvt> -> Y+{10}
`celldefine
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
    wire f_Y;
    wire pg_Y;
    not g_Y (f_Y, A);
    assign pg_Y = (VPWR === 1'b1 && VGND === 1'b0) ? f_Y : 1'bx;
    buf b_Y (Y, pg_Y);
`ifndef SYNTHESIS
    specify
        (A -=> Y) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// clkbuf_hvt_4: A<5> -> n1- ; ~A<16,hvt> -> n1+ ; n1<16> -> X-{2} ; ~n1<52,hvt> -> X+{2}
`celldefine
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
    wire n1;
    wire f_X;
    wire pg_X;
    not g_n1 (n1, A);
    not g_X (f_X, n1);
    assign pg_X = (VPWR === 1'b1 && VGND === 1'b0) ? f_X : 1'bx;
    buf b_X (X, pg_X);
`ifndef SYNTHESIS
    specify
        (A +=> X) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// clkbuf_hvt_8: A<9> -> n1- ; ~A<28,hvt> -> n1+ ; n1<34> -> X-{5} ; ~n1<118,hvt> -> X+{5}
`celldefine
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
    wire n1;
    wire f_X;
    wire pg_X;
    not g_n1 (n1, A);
    not g_X (f_X, n1);
    assign pg_X = (VPWR === 1'b1 && VGND === 1'b0) ? f_X : 1'bx;
    buf b_X (X, pg_X);
`ifndef SYNTHESIS
    specify
        (A +=> X) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// clkbuf_hvt_16: A<15> -> n1-{3} ; ~A<63,hvt> -> n1+{3} ; n1<59> -> X-{8} ; ~n1<206,hvt> -> X+{8}
`celldefine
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
    wire n1;
    wire f_X;
    wire pg_X;
    not g_n1 (n1, A);
    not g_X (f_X, n1);
    assign pg_X = (VPWR === 1'b1 && VGND === 1'b0) ? f_X : 1'bx;
    buf b_X (X, pg_X);
`ifndef SYNTHESIS
    specify
        (A +=> X) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// nand2_1: B<12> & A<12> -> Y- ; ~B<16> | ~A<16> -> Y+
`celldefine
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
    wire f_Y;
    wire pg_Y;
    nand g_Y (f_Y, B, A);
    assign pg_Y = (VPWR === 1'b1 && VGND === 1'b0) ? f_Y : 1'bx;
    buf b_Y (Y, pg_Y);
`ifndef SYNTHESIS
    specify
        (B -=> Y) = (0:0:0, 0:0:0);
        (A -=> Y) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// nand2_2: B<24> & A<24> -> Y-{2} ; ~B<32> | ~A<32> -> Y+{2}
`celldefine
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
    wire f_Y;
    wire pg_Y;
    nand g_Y (f_Y, B, A);
    assign pg_Y = (VPWR === 1'b1 && VGND === 1'b0) ? f_Y : 1'bx;
    buf b_Y (Y, pg_Y);
`ifndef SYNTHESIS
    specify
        (B -=> Y) = (0:0:0, 0:0:0);
        (A -=> Y) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// nand2_4: B<48> & A<48> -> Y-{4} ; ~B<64> | ~A<64> -> Y+{4}
`celldefine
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
    wire f_Y;
    wire pg_Y;
    nand g_Y (f_Y, B, A);
    assign pg_Y = (VPWR === 1'b1 && VGND === 1'b0) ? f_Y : 1'bx;
    buf b_Y (Y, pg_Y);
`ifndef SYNTHESIS
    specify
        (B -=> Y) = (0:0:0, 0:0:0);
        (A -=> Y) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// nor2_1: A<9> | B<9> -> Y- ; ~A<27> & ~B<27> -> Y+
`celldefine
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
    wire f_Y;
    wire pg_Y;
    nor g_Y (f_Y, A, B);
    assign pg_Y = (VPWR === 1'b1 && VGND === 1'b0) ? f_Y : 1'bx;
    buf b_Y (Y, pg_Y);
`ifndef SYNTHESIS
    specify
        (A -=> Y) = (0:0:0, 0:0:0);
        (B -=> Y) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// nor2_2: A<18> | B<18> -> Y-{2} ; ~A<54> & ~B<54> -> Y+{2}
`celldefine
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
    wire f_Y;
    wire pg_Y;
    nor g_Y (f_Y, A, B);
    assign pg_Y = (VPWR === 1'b1 && VGND === 1'b0) ? f_Y : 1'bx;
    buf b_Y (Y, pg_Y);
`ifndef SYNTHESIS
    specify
        (A -=> Y) = (0:0:0, 0:0:0);
        (B -=> Y) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// nor2_4: A<36> | B<36> -> Y-{4} ; ~A<108> & ~B<108> -> Y+{4}
`celldefine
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
    wire f_Y;
    wire pg_Y;
    nor g_Y (f_Y, A, B);
    assign pg_Y = (VPWR === 1'b1 && VGND === 1'b0) ? f_Y : 1'bx;
    buf b_Y (Y, pg_Y);
`ifndef SYNTHESIS
    specify
        (A -=> Y) = (0:0:0, 0:0:0);
        (B -=> Y) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// dfxtp_1: positive-edge D flip-flop (clock CLK, data D); derived by switch-level simulation
`celldefine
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
    reg q;
    wire pg_Q;
    reg c_was;  // CLK before its latest change
    always @(CLK) c_was <= CLK;
    // 0->1 takes D; 0->x and x->1 (perhaps an edge) keep q where D equals it, else x
    always @(posedge CLK)
        q <= ((c_was === 1'b0 && CLK === 1'b1) || D === q) ? D : 1'bx;
    assign pg_Q = (VPWR === 1'b1 && VGND === 1'b0) ? q : 1'bx;
    buf b_Q (Q, pg_Q);
`ifndef SYNTHESIS
    specify
        (posedge CLK => (Q +: D)) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// dfxtp_2: positive-edge D flip-flop (clock CLK, data D); derived by switch-level simulation
`celldefine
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
    reg q;
    wire pg_Q;
    reg c_was;  // CLK before its latest change
    always @(CLK) c_was <= CLK;
    // 0->1 takes D; 0->x and x->1 (perhaps an edge) keep q where D equals it, else x
    always @(posedge CLK)
        q <= ((c_was === 1'b0 && CLK === 1'b1) || D === q) ? D : 1'bx;
    assign pg_Q = (VPWR === 1'b1 && VGND === 1'b0) ? q : 1'bx;
    buf b_Q (Q, pg_Q);
`ifndef SYNTHESIS
    specify
        (posedge CLK => (Q +: D)) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// dlclkp_1: integrated clock gate: enable latched while the clock is low, output = clock AND latched enable (latch_posedge) (clock CLK, data GATE); derived by switch-level simulation
`celldefine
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
    reg q;
    wire pg_GCLK;
    wire f_GCLK;
    // latch open at CLK = 0; at CLK = x (perhaps open) q is kept where GATE equals it, else x
    always @(CLK or GATE)
        if (CLK !== 1'b1) q <= (CLK === 1'b0 || GATE === q) ? GATE : 1'bx;
    and g_GCLK (f_GCLK, CLK, q);
    assign pg_GCLK = (VPWR === 1'b1 && VGND === 1'b0) ? f_GCLK : 1'bx;
    buf b_GCLK (GCLK, pg_GCLK);
`ifndef SYNTHESIS
    specify
        (CLK +=> GCLK) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// dlclkp_2: integrated clock gate: enable latched while the clock is low, output = clock AND latched enable (latch_posedge) (clock CLK, data GATE); derived by switch-level simulation
`celldefine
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
    reg q;
    wire pg_GCLK;
    wire f_GCLK;
    // latch open at CLK = 0; at CLK = x (perhaps open) q is kept where GATE equals it, else x
    always @(CLK or GATE)
        if (CLK !== 1'b1) q <= (CLK === 1'b0 || GATE === q) ? GATE : 1'bx;
    and g_GCLK (f_GCLK, CLK, q);
    assign pg_GCLK = (VPWR === 1'b1 && VGND === 1'b0) ? f_GCLK : 1'bx;
    buf b_GCLK (GCLK, pg_GCLK);
`ifndef SYNTHESIS
    specify
        (CLK +=> GCLK) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// dlclkp_4: integrated clock gate: enable latched while the clock is low, output = clock AND latched enable (latch_posedge) (clock CLK, data GATE); derived by switch-level simulation
`celldefine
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
    reg q;
    wire pg_GCLK;
    wire f_GCLK;
    // latch open at CLK = 0; at CLK = x (perhaps open) q is kept where GATE equals it, else x
    always @(CLK or GATE)
        if (CLK !== 1'b1) q <= (CLK === 1'b0 || GATE === q) ? GATE : 1'bx;
    and g_GCLK (f_GCLK, CLK, q);
    assign pg_GCLK = (VPWR === 1'b1 && VGND === 1'b0) ? f_GCLK : 1'bx;
    buf b_GCLK (GCLK, pg_GCLK);
`ifndef SYNTHESIS
    specify
        (CLK +=> GCLK) = (0:0:0, 0:0:0);
    endspecify
`endif
endmodule
`endcelldefine

// tap: no logic, power pins only
`celldefine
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
`endcelldefine

// fill_1: no logic, power pins only
`celldefine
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
`endcelldefine

// fill_2: no logic, power pins only
`celldefine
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
`endcelldefine

// fill_4: no logic, power pins only
`celldefine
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
`endcelldefine

// decap_4: no logic, power pins only
`celldefine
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
`endcelldefine

// decap_8: no logic, power pins only
`celldefine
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
`endcelldefine

// tiehi: tie HI = 1
`celldefine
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
    wire pg_HI;
    assign pg_HI = (VPWR === 1'b1 && VGND === 1'b0) ? 1'b1 : 1'bx;
    buf b_HI (HI, pg_HI);
endmodule
`endcelldefine

// tielo: tie LO = 0
`celldefine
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
    wire pg_LO;
    assign pg_LO = (VPWR === 1'b1 && VGND === 1'b0) ? 1'b0 : 1'bx;
    buf b_LO (LO, pg_LO);
endmodule
`endcelldefine

// diode_2: antenna diode on DIODE, no function
`celldefine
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
`endcelldefine

`default_nettype wire
`endif  // SKY130_BELT_SC_16T_V
