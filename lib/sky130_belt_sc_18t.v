// sky130_belt_sc_18t Verilog models, written by `belt verilog` from cells/belt_18t.prs with configs/sky130.conf.
// Functions are derived from the transistor networks. Define USE_POWER_PINS for
// VPWR VGND VPB VNB ports (outputs are x unless VPWR = 1 and VGND = 0). Specify
// delays are zero; real timing comes from Liberty/SDF.
// Do not edit: regenerate with `make verilog`.

`ifndef SKY130_BELT_SC_18T_V
`define SKY130_BELT_SC_18T_V

`timescale 1ns / 1ps
`default_nettype none
// inv_1: A<9> -> Y- ; ~A<18> -> Y+
`celldefine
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

// inv_4: A<36> -> Y-{2} ; ~A<72> -> Y+{2}
`celldefine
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

// buf_2: A<5> -> n1- ; ~A<12> -> n1+ ; n1<18> -> X- ; ~n1<31> -> X+
`celldefine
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

// buf_8: A<26> -> n1-{2} ; ~A<40> -> n1+{2} ; n1<72> -> X-{4} ; ~n1<144> -> X+{4}
`celldefine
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

// clkbuf_4: A<5> -> n1- ; ~A<15> -> n1+ ; n1<20> -> X-{2} ; ~n1<56> -> X+{2}
`celldefine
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

// clkbuf_8: A<11> -> n1- ; ~A<27> -> n1+ ; n1<45> -> X-{4} ; ~n1<125> -> X+{4}
`celldefine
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

// inv_20: A<180> -> Y-{12} ; ~A<448> -> Y+{12}
`celldefine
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

// inv_24: A<216> -> Y-{18} ; ~A<648> -> Y+{18}
`celldefine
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

// inv_32: A<288> -> Y-{24} ; ~A<864> -> Y+{24}
`celldefine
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

// buf_20: A<55> -> n1-{3} ; ~A<110> -> n1+{3} ; n1<180> -> X-{10} ; ~n1<360> -> X+{10}
`celldefine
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

// buf_24: A<56> -> n1-{4} ; ~A<140> -> n1+{4} ; n1<216> -> X-{12} ; ~n1<432> -> X+{12}
`celldefine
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

// buf_32: A<88> -> n1-{5} ; ~A<176> -> n1+{5} ; n1<288> -> X-{15} ; ~n1<576> -> X+{15}
`celldefine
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

// clkinv_20: A<180> -> Y-{15} ; ~A<540> -> Y+{15}
`celldefine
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

// clkinv_24: A<216> -> Y-{18} ; ~A<648> -> Y+{18}
`celldefine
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

// clkinv_32: A<288> -> Y-{24} ; ~A<864> -> Y+{24}
`celldefine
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

// clkbuf_20: A<24> -> n1-{2} ; ~A<72> -> n1+{2} ; n1<95> -> X-{8} ; ~n1<285> -> X+{8}
`celldefine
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

// clkbuf_24: A<28> -> n1-{3} ; ~A<85> -> n1+{3} ; n1<114> -> X-{9} ; ~n1<341> -> X+{9}
`celldefine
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

// clkbuf_32: A<38> -> n1-{3} ; ~A<114> -> n1+{3} ; n1<151> -> X-{12} ; ~n1<455> -> X+{12}
`celldefine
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

// tap: no logic, power pins only
`celldefine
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
`endcelldefine

// fill_1: no logic, power pins only
`celldefine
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
`endcelldefine

// fill_2: no logic, power pins only
`celldefine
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
`endcelldefine

// fill_4: no logic, power pins only
`celldefine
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
`endcelldefine

// decap_4: no logic, power pins only
`celldefine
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
`endcelldefine

// decap_8: no logic, power pins only
`celldefine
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
`endcelldefine

// tiehi: tie HI = 1
`celldefine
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
    wire pg_HI;
    assign pg_HI = (VPWR === 1'b1 && VGND === 1'b0) ? 1'b1 : 1'bx;
    buf b_HI (HI, pg_HI);
endmodule
`endcelldefine

// tielo: tie LO = 0
`celldefine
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
    wire pg_LO;
    assign pg_LO = (VPWR === 1'b1 && VGND === 1'b0) ? 1'b0 : 1'bx;
    buf b_LO (LO, pg_LO);
endmodule
`endcelldefine

// diode_2: antenna diode on DIODE, no function
`celldefine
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
`endcelldefine

`default_nettype wire
`endif  // SKY130_BELT_SC_18T_V
