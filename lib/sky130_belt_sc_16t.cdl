* sky130_belt_sc_16t netlist, written by `belt netlist` from cells/belt.prs with configs/sky130.conf.
* Devices: X <drain> <gate> <source> <bulk> <kit model> w=<total um> l=<um> nf=<fingers>
* Do not edit: regenerate with `make netlist`.
* inv_1: inv_1    : A<9> -> Y- ; ~A<18> -> Y+
.subckt sky130_belt_sc_16t__inv_1 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.675 l=0.15 nf=1
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 nf=1
.ends

* inv_2: inv_2    : A<18> -> Y- ; ~A<27> -> Y+
.subckt sky130_belt_sc_16t__inv_2 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 nf=1
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.025 l=0.15 nf=1
.ends

* inv_4: inv_4    : A<36> -> Y-{2} ; ~A<54> -> Y+{2}
.subckt sky130_belt_sc_16t__inv_4 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 nf=2
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=4.05 l=0.15 nf=2
.ends

* inv_8: inv_8    : A<72> -> Y-{6} ; ~A<180> -> Y+{6}
.subckt sky130_belt_sc_16t__inv_8 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 nf=6
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 nf=6
.ends

* inv_12: inv_12   : A<108> -> Y-{9} ; ~A<270> -> Y+{9}
.subckt sky130_belt_sc_16t__inv_12 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=8.1 l=0.15 nf=9
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=20.25 l=0.15 nf=9
.ends

* inv_16: inv_16   : A<144> -> Y-{12} ; ~A<360> -> Y+{12}
.subckt sky130_belt_sc_16t__inv_16 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 nf=12
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=12
.ends

* buf_2: buf_2    : A<5> -> n1- ; ~A<12> -> n1+ ; n1<18> -> X- ; ~n1<27> -> X+
.subckt sky130_belt_sc_16t__buf_2 A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:P VGND:G VPB:P VNB:G
XM0 n1 A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.375 l=0.15 nf=1
XM1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 nf=1
XM2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 nf=1
XM3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=2.025 l=0.15 nf=1
.ends

* buf_4: buf_4    : A<11> -> n1- ; ~A<11> -> n1+ ; n1<36> -> X-{2} ; ~n1<54> -> X+{2}
.subckt sky130_belt_sc_16t__buf_4 A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:P VGND:G VPB:P VNB:G
XM0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.825 l=0.15 nf=1
XM1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.825 l=0.15 nf=1
XM2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 nf=2
XM3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=4.05 l=0.15 nf=2
.ends

* buf_8: buf_8    : A<26> -> n1-{2} ; ~A<40> -> n1+{2} ; n1<72> -> X-{5} ; ~n1<144> -> X+{5}
.subckt sky130_belt_sc_16t__buf_8 A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:P VGND:G VPB:P VNB:G
XM0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 nf=2
XM1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2
XM2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 nf=5
XM3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=10.8 l=0.15 nf=5
.ends

* buf_12: buf_12   : A<35> -> n1-{3} ; ~A<53> -> n1+{3} ; n1<108> -> X-{9} ; ~n1<216> -> X+{9}
.subckt sky130_belt_sc_16t__buf_12 A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:P VGND:G VPB:P VNB:G
XM0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=2.625 l=0.15 nf=3
XM1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=3.975 l=0.15 nf=3
XM2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=8.1 l=0.15 nf=9
XM3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=16.2 l=0.15 nf=9
.ends

* buf_16: buf_16   : A<52> -> n1-{3} ; ~A<79> -> n1+{3} ; n1<144> -> X-{9} ; ~n1<252> -> X+{9}
.subckt sky130_belt_sc_16t__buf_16 A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:P VGND:G VPB:P VNB:G
XM0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 nf=3
XM1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=5.925 l=0.15 nf=3
XM2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 nf=9
XM3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=18.9 l=0.15 nf=9
.ends

* clkinv_4: clkinv_4 : A<36> -> Y-{4} ; ~A<108> -> Y+{4}
.subckt sky130_belt_sc_16t__clkinv_4 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 nf=4
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=8.1 l=0.15 nf=4
.ends

* clkinv_8: clkinv_8 : A<72> -> Y-{15} ; ~A<288> -> Y+{15}
.subckt sky130_belt_sc_16t__clkinv_8 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
XM0 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=5.4 l=0.15 nf=15
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=21.6 l=0.15 nf=15
.ends

* clkbuf_4: clkbuf_4  : A<5> -> n1- ; ~A<15> -> n1+ ; n1<20> -> X-{2} ; ~n1<56> -> X+{2}
.subckt sky130_belt_sc_16t__clkbuf_4 A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:P VGND:G VPB:P VNB:G
XM0 n1 A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.375 l=0.15 nf=1
XM1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.125 l=0.15 nf=1
XM2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=2
XM3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2
.ends

* clkbuf_8: clkbuf_8  : A<11> -> n1- ; ~A<27> -> n1+ ; n1<40> -> X-{4} ; ~n1<111> -> X+{4}
.subckt sky130_belt_sc_16t__clkbuf_8 A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:P VGND:G VPB:P VNB:G
XM0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.825 l=0.15 nf=1
XM1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.025 l=0.15 nf=1
XM2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=4
XM3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=8.32 l=0.15 nf=4
.ends

* clkbuf_16: clkbuf_16 : A<22> -> n1-{2} ; ~A<54> -> n1+{2} ; n1<81> -> X-{8} ; ~n1<222> -> X+{8}
.subckt sky130_belt_sc_16t__clkbuf_16 A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:P VGND:G VPB:P VNB:G
XM0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 nf=2
XM1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=4.05 l=0.15 nf=2
XM2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=6.08 l=0.15 nf=8
XM3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=16.64 l=0.15 nf=8
.ends

* inv_hvt_1: inv_hvt_1     : A<9> -> Y- ; ~A<22,hvt> -> Y+
.subckt sky130_belt_sc_16t__inv_hvt_1 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.675 l=0.15 nf=1
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.65 l=0.15 nf=1
.ends

* inv_hvt_2: inv_hvt_2     : A<18> -> Y- ; ~A<27,hvt> -> Y+
.subckt sky130_belt_sc_16t__inv_hvt_2 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 nf=1
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.025 l=0.15 nf=1
.ends

* inv_hvt_4: inv_hvt_4     : A<36> -> Y-{2} ; ~A<54,hvt> -> Y+{2}
.subckt sky130_belt_sc_16t__inv_hvt_4 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 nf=2
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=4.05 l=0.15 nf=2
.ends

* inv_hvt_8: inv_hvt_8     : A<72> -> Y-{4} ; ~A<108,hvt> -> Y+{4}
.subckt sky130_belt_sc_16t__inv_hvt_8 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 nf=4
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=8.1 l=0.15 nf=4
.ends

* inv_hvt_12: inv_hvt_12    : A<108> -> Y-{6} ; ~A<164,hvt> -> Y+{6}
.subckt sky130_belt_sc_16t__inv_hvt_12 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=8.1 l=0.15 nf=6
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=12.3 l=0.15 nf=6
.ends

* inv_hvt_16: inv_hvt_16    : A<144> -> Y-{8} ; ~A<216,hvt> -> Y+{8}
.subckt sky130_belt_sc_16t__inv_hvt_16 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 nf=8
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=16.2 l=0.15 nf=8
.ends

* buf_hvt_2: buf_hvt_2     : A<5> -> n1- ; ~A<12,hvt> -> n1+ ; n1<18> -> X- ; ~n1<27,hvt> -> X+
.subckt sky130_belt_sc_16t__buf_hvt_2 A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:P VGND:G VPB:P VNB:G
XM0 n1 A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.375 l=0.15 nf=1
XM1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15 nf=1
XM2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 nf=1
XM3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.025 l=0.15 nf=1
.ends

* buf_hvt_4: buf_hvt_4     : A<11> -> n1- ; ~A<11,hvt> -> n1+ ; n1<36> -> X-{2} ; ~n1<54,hvt> -> X+{2}
.subckt sky130_belt_sc_16t__buf_hvt_4 A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:P VGND:G VPB:P VNB:G
XM0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.825 l=0.15 nf=1
XM1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.825 l=0.15 nf=1
XM2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 nf=2
XM3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=4.05 l=0.15 nf=2
.ends

* buf_hvt_8: buf_hvt_8     : A<26> -> n1-{2} ; ~A<40,hvt> -> n1+{2} ; n1<72> -> X-{4} ; ~n1<108,hvt> -> X+{4}
.subckt sky130_belt_sc_16t__buf_hvt_8 A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:P VGND:G VPB:P VNB:G
XM0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 nf=2
XM1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 nf=2
XM2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 nf=4
XM3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=8.1 l=0.15 nf=4
.ends

* buf_hvt_12: buf_hvt_12    : A<35> -> n1-{3} ; ~A<53,hvt> -> n1+{3} ; n1<108> -> X-{6} ; ~n1<164,hvt> -> X+{6}
.subckt sky130_belt_sc_16t__buf_hvt_12 A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:P VGND:G VPB:P VNB:G
XM0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=2.625 l=0.15 nf=3
XM1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=3.975 l=0.15 nf=3
XM2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=8.1 l=0.15 nf=6
XM3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=12.3 l=0.15 nf=6
.ends

* buf_hvt_16: buf_hvt_16    : A<52> -> n1-{3} ; ~A<79,hvt> -> n1+{3} ; n1<144> -> X-{8} ; ~n1<216,hvt> -> X+{8}
.subckt sky130_belt_sc_16t__buf_hvt_16 A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:P VGND:G VPB:P VNB:G
XM0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 nf=3
XM1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=5.925 l=0.15 nf=3
XM2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 nf=8
XM3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=16.2 l=0.15 nf=8
.ends

* clkinv_hvt_4: clkinv_hvt_4  : A<36> -> Y-{5} ; ~A<126,hvt> -> Y+{5}
.subckt sky130_belt_sc_16t__clkinv_hvt_4 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 nf=5
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=9.45 l=0.15 nf=5
.ends

* clkinv_hvt_8: clkinv_hvt_8  : A<72> -> Y-{10} ; ~A<252,hvt> -> Y+{10}
.subckt sky130_belt_sc_16t__clkinv_hvt_8 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 nf=10
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=18.9 l=0.15 nf=10
.ends

* clkbuf_hvt_4: clkbuf_hvt_4  : A<5> -> n1- ; ~A<16,hvt> -> n1+ ; n1<16> -> X-{2} ; ~n1<52,hvt> -> X+{2}
.subckt sky130_belt_sc_16t__clkbuf_hvt_4 A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:P VGND:G VPB:P VNB:G
XM0 n1 A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.375 l=0.15 nf=1
XM1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 nf=1
XM2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=2
XM3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=3.9 l=0.15 nf=2
.ends

* clkbuf_hvt_8: clkbuf_hvt_8  : A<9> -> n1- ; ~A<28,hvt> -> n1+ ; n1<34> -> X-{5} ; ~n1<118,hvt> -> X+{5}
.subckt sky130_belt_sc_16t__clkbuf_hvt_8 A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:P VGND:G VPB:P VNB:G
XM0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.675 l=0.15 nf=1
XM1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.1 l=0.15 nf=1
XM2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=2.55 l=0.15 nf=5
XM3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=8.85 l=0.15 nf=5
.ends

* clkbuf_hvt_16: clkbuf_hvt_16 : A<15> -> n1-{3} ; ~A<63,hvt> -> n1+{3} ; n1<59> -> X-{8} ; ~n1<206,hvt> -> X+{8}
.subckt sky130_belt_sc_16t__clkbuf_hvt_16 A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:P VGND:G VPB:P VNB:G
XM0 n1 A VGND VNB sky130_fd_pr__special_nfet_01v8 w=1.125 l=0.15 nf=3
XM1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=4.725 l=0.15 nf=3
XM2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=4.44 l=0.15 nf=8
XM3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=15.44 l=0.15 nf=8
.ends

* nand2_1: nand2_1 : B<12> & A<12> -> Y- ; ~B<16> | ~A<16> -> Y+
.subckt sky130_belt_sc_16t__nand2_1 B A Y VPWR VGND VPB VNB
*.PININFO B:I A:I Y:O VPWR:P VGND:G VPB:P VNB:G
XM0 nand2_1_n0 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 nf=1
XM1 Y A nand2_1_n0 VNB sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 nf=1
XM2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1
XM3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1
.ends

* nand2_2: nand2_2 : B<24> & A<24> -> Y-{2} ; ~B<32> | ~A<32> -> Y+{2}
.subckt sky130_belt_sc_16t__nand2_2 B A Y VPWR VGND VPB VNB
*.PININFO B:I A:I Y:O VPWR:P VGND:G VPB:P VNB:G
XM0 nand2_2_n0 B VGND VNB sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=2
XM1 Y A nand2_2_n0 VNB sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=2
XM2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=2
XM3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=2
.ends

* nand2_4: nand2_4 : B<48> & A<48> -> Y-{4} ; ~B<64> | ~A<64> -> Y+{4}
.subckt sky130_belt_sc_16t__nand2_4 B A Y VPWR VGND VPB VNB
*.PININFO B:I A:I Y:O VPWR:P VGND:G VPB:P VNB:G
XM0 nand2_4_n0 B VGND VNB sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=4
XM1 Y A nand2_4_n0 VNB sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=4
XM2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=4
XM3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=4
.ends

* nor2_1: nor2_1  : A<9> | B<9> -> Y- ; ~A<27> & ~B<27> -> Y+
.subckt sky130_belt_sc_16t__nor2_1 A B Y VPWR VGND VPB VNB
*.PININFO A:I B:I Y:O VPWR:P VGND:G VPB:P VNB:G
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.675 l=0.15 nf=1
XM1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.675 l=0.15 nf=1
XM2 nor2_1_n0 A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.025 l=0.15 nf=1
XM3 Y B nor2_1_n0 VPB sky130_fd_pr__pfet_01v8 w=2.025 l=0.15 nf=1
.ends

* nor2_2: nor2_2  : A<18> | B<18> -> Y-{2} ; ~A<54> & ~B<54> -> Y+{2}
.subckt sky130_belt_sc_16t__nor2_2 A B Y VPWR VGND VPB VNB
*.PININFO A:I B:I Y:O VPWR:P VGND:G VPB:P VNB:G
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 nf=2
XM1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 nf=2
XM2 nor2_2_n0 A VPWR VPB sky130_fd_pr__pfet_01v8 w=4.05 l=0.15 nf=2
XM3 Y B nor2_2_n0 VPB sky130_fd_pr__pfet_01v8 w=4.05 l=0.15 nf=2
.ends

* nor2_4: nor2_4  : A<36> | B<36> -> Y-{4} ; ~A<108> & ~B<108> -> Y+{4}
.subckt sky130_belt_sc_16t__nor2_4 A B Y VPWR VGND VPB VNB
*.PININFO A:I B:I Y:O VPWR:P VGND:G VPB:P VNB:G
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 nf=4
XM1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 nf=4
XM2 nor2_4_n0 A VPWR VPB sky130_fd_pr__pfet_01v8 w=8.1 l=0.15 nf=4
XM3 Y B nor2_4_n0 VPB sky130_fd_pr__pfet_01v8 w=8.1 l=0.15 nf=4
.ends

* dfxtp_1: dfxtp_1 : CLK => ckb- ; ckb => ck- ; [comb=1] D & ckb -> m- ; ~D & ~ck -> m+ ; m => mb- ; [comb=1] mb & ck -> s- ; ~mb & ~ckb -> s+ ; s => sb- ; s<9> -> Q- ; ~s<18> -> Q+
.subckt sky130_belt_sc_16t__dfxtp_1 CLK D Q VPWR VGND VPB VNB
*.PININFO CLK:I D:I Q:O VPWR:P VGND:G VPB:P VNB:G
XM0 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM2 ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM3 ck ckb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM4 dfxtp_1_n0 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM5 m ckb dfxtp_1_n0 VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM6 dfxtp_1_n1 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM7 m ck dfxtp_1_n1 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM8 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM9 mb m VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM10 dfxtp_1_n2 mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM11 s ck dfxtp_1_n2 VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM12 dfxtp_1_n3 mb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM13 s ckb dfxtp_1_n3 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM14 sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM15 sb s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM16 Q s VGND VNB sky130_fd_pr__nfet_01v8 w=0.675 l=0.15 nf=1
XM17 Q s VPWR VPB sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 nf=1
XM18 dfxtp_1_n4 mb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM19 m ckb dfxtp_1_n4 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM20 dfxtp_1_n5 mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM21 m ck dfxtp_1_n5 VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM22 dfxtp_1_n6 sb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM23 s ck dfxtp_1_n6 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM24 dfxtp_1_n7 sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM25 s ckb dfxtp_1_n7 VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
.ends

* dfxtp_2: dfxtp_2 : CLK => ckb- ; ckb => ck- ; [comb=1] D & ckb -> m- ; ~D & ~ck -> m+ ; m => mb- ; [comb=1] mb & ck -> s- ; ~mb & ~ckb -> s+ ; s => sb- ; s<18> -> Q-{2} ; ~s<27> -> Q+{2}
.subckt sky130_belt_sc_16t__dfxtp_2 CLK D Q VPWR VGND VPB VNB
*.PININFO CLK:I D:I Q:O VPWR:P VGND:G VPB:P VNB:G
XM0 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM2 ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM3 ck ckb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM4 dfxtp_2_n0 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM5 m ckb dfxtp_2_n0 VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM6 dfxtp_2_n1 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM7 m ck dfxtp_2_n1 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM8 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM9 mb m VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM10 dfxtp_2_n2 mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM11 s ck dfxtp_2_n2 VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM12 dfxtp_2_n3 mb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM13 s ckb dfxtp_2_n3 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM14 sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM15 sb s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM16 Q s VGND VNB sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 nf=2
XM17 Q s VPWR VPB sky130_fd_pr__pfet_01v8 w=2.03 l=0.15 nf=2
XM18 dfxtp_2_n4 mb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM19 m ckb dfxtp_2_n4 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM20 dfxtp_2_n5 mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM21 m ck dfxtp_2_n5 VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM22 dfxtp_2_n6 sb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM23 s ck dfxtp_2_n6 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM24 dfxtp_2_n7 sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM25 s ckb dfxtp_2_n7 VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
.ends

* dlclkp_1: dlclkp_1 : CLK => ckb- ; ckb => ck- ; [comb=1] GATE & ckb -> l- ; ~GATE & ~ck -> l+ ; l => lb- ; lb & CLK => g- ; g<9> -> GCLK- ; ~g<24> -> GCLK+
.subckt sky130_belt_sc_16t__dlclkp_1 CLK GATE GCLK VPWR VGND VPB VNB
*.PININFO CLK:I GATE:I GCLK:O VPWR:P VGND:G VPB:P VNB:G
XM0 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM2 ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM3 ck ckb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM4 dlclkp_1_n0 GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM5 l ckb dlclkp_1_n0 VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM6 dlclkp_1_n1 GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM7 l ck dlclkp_1_n1 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM8 lb l VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM9 lb l VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM10 dlclkp_1_n2 lb VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM11 g CLK dlclkp_1_n2 VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM12 g lb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM13 g CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM14 GCLK g VGND VNB sky130_fd_pr__nfet_01v8 w=0.675 l=0.15 nf=1
XM15 GCLK g VPWR VPB sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 nf=1
XM16 dlclkp_1_n3 lb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM17 l ckb dlclkp_1_n3 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM18 dlclkp_1_n4 lb VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM19 l ck dlclkp_1_n4 VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
.ends

* dlclkp_2: dlclkp_2 : CLK => ckb- ; ckb => ck- ; [comb=1] GATE & ckb -> l- ; ~GATE & ~ck -> l+ ; l => lb- ; lb<9> & CLK<9> => g- ; g<18> -> GCLK-{2} ; ~g<48> -> GCLK+{2}
.subckt sky130_belt_sc_16t__dlclkp_2 CLK GATE GCLK VPWR VGND VPB VNB
*.PININFO CLK:I GATE:I GCLK:O VPWR:P VGND:G VPB:P VNB:G
XM0 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM2 ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM3 ck ckb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM4 dlclkp_2_n0 GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM5 l ckb dlclkp_2_n0 VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM6 dlclkp_2_n1 GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM7 l ck dlclkp_2_n1 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM8 lb l VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM9 lb l VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM10 dlclkp_2_n2 lb VGND VNB sky130_fd_pr__nfet_01v8 w=0.675 l=0.15 nf=1
XM11 g CLK dlclkp_2_n2 VNB sky130_fd_pr__nfet_01v8 w=0.675 l=0.15 nf=1
XM12 g lb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.02 l=0.15 nf=1
XM13 g CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.02 l=0.15 nf=1
XM14 GCLK g VGND VNB sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 nf=2
XM15 GCLK g VPWR VPB sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=2
XM16 dlclkp_2_n3 lb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM17 l ckb dlclkp_2_n3 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM18 dlclkp_2_n4 lb VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM19 l ck dlclkp_2_n4 VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
.ends

* dlclkp_4: dlclkp_4 : CLK => ckb- ; ckb => ck- ; [comb=1] GATE & ckb -> l- ; ~GATE & ~ck -> l+ ; l => lb- ; lb<18> & CLK<18> => g-{2} ; g<36> -> GCLK-{4} ; ~g<96> -> GCLK+{4}
.subckt sky130_belt_sc_16t__dlclkp_4 CLK GATE GCLK VPWR VGND VPB VNB
*.PININFO CLK:I GATE:I GCLK:O VPWR:P VGND:G VPB:P VNB:G
XM0 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM2 ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM3 ck ckb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM4 dlclkp_4_n0 GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM5 l ckb dlclkp_4_n0 VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM6 dlclkp_4_n1 GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM7 l ck dlclkp_4_n1 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM8 lb l VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM9 lb l VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM10 dlclkp_4_n2 lb VGND VNB sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 nf=2
XM11 g CLK dlclkp_4_n2 VNB sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 nf=2
XM12 g lb VPWR VPB sky130_fd_pr__pfet_01v8 w=2.04 l=0.15 nf=2
XM13 g CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=2.04 l=0.15 nf=2
XM14 GCLK g VGND VNB sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 nf=4
XM15 GCLK g VPWR VPB sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 nf=4
XM16 dlclkp_4_n3 lb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM17 l ckb dlclkp_4_n3 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1
XM18 dlclkp_4_n4 lb VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
XM19 l ck dlclkp_4_n4 VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1
.ends

* Physical cells of sky130_belt_sc_16t (tap, fill, tie, decap, diode), as drawn by belt/cells.py.
* Regenerate: python -m belt layout --physical-cdl cells/physical.cdl (then make netlist)

.subckt sky130_belt_sc_16t__tap VPWR VGND VPB VNB
*.PININFO VPWR:P VGND:G VPB:P VNB:G
* joined through the taps: 0-ohm, as Magic writes ports joined in the layout
R0 VPWR VPB 0
R1 VGND VNB 0
.ends

.subckt sky130_belt_sc_16t__fill_1 VPWR VGND VPB VNB
*.PININFO VPWR:P VGND:G VPB:P VNB:G
.ends

.subckt sky130_belt_sc_16t__fill_2 VPWR VGND VPB VNB
*.PININFO VPWR:P VGND:G VPB:P VNB:G
.ends

.subckt sky130_belt_sc_16t__fill_4 VPWR VGND VPB VNB
*.PININFO VPWR:P VGND:G VPB:P VNB:G
.ends

.subckt sky130_belt_sc_16t__tiehi HI VPWR VGND VPB VNB
*.PININFO HI:O VPWR:P VGND:G VPB:P VNB:G
XM0 lo HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XM1 HI lo VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
.ends

.subckt sky130_belt_sc_16t__tielo LO VPWR VGND VPB VNB
*.PININFO LO:O VPWR:P VGND:G VPB:P VNB:G
XM0 LO hi VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XM1 hi LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
.ends

.subckt sky130_belt_sc_16t__decap_4 VPWR VGND VPB VNB
*.PININFO VPWR:P VGND:G VPB:P VNB:G
XM0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=1.49 l=0.64 nf=1
XM1 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=0.64 nf=1
.ends

.subckt sky130_belt_sc_16t__decap_8 VPWR VGND VPB VNB
*.PININFO VPWR:P VGND:G VPB:P VNB:G
XM0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=1.49 l=2.48 nf=1
XM1 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=2.27 l=2.48 nf=1
.ends

.subckt sky130_belt_sc_16t__diode_2 DIODE VPWR VGND VPB VNB
*.PININFO DIODE:I VPWR:P VGND:G VPB:P VNB:G
XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=9.685e+11 perim=4.28e+06
.ends
