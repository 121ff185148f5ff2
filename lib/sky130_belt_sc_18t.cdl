* sky130_belt_sc_18t netlist, written by `belt netlist` from cells/belt_18t.prs with configs/sky130.conf.
* Devices: X <drain> <gate> <source> <bulk> <kit model> w=<total um> l=<um> nf=<fingers>
* Do not edit: regenerate with `make netlist`.
* inv_1: inv_1    : A<9> -> Y- ; ~A<18> -> Y+
.subckt sky130_belt_sc_18t__inv_1 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.675 l=0.15 nf=1
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 nf=1
.ends

* inv_4: inv_4    : A<36> -> Y-{2} ; ~A<72> -> Y+{2}
.subckt sky130_belt_sc_18t__inv_4 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 nf=2
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 nf=2
.ends

* buf_2: buf_2    : A<5> -> n1- ; ~A<12> -> n1+ ; n1<18> -> X- ; ~n1<31> -> X+
.subckt sky130_belt_sc_18t__buf_2 A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:P VGND:G VPB:P VNB:G
XM0 n1 A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.375 l=0.15 nf=1
XM1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 nf=1
XM2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 nf=1
XM3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=2.325 l=0.15 nf=1
.ends

* buf_4: buf_4    : A<11> -> n1- ; ~A<11> -> n1+ ; n1<36> -> X-{2} ; ~n1<54> -> X+{2}
.subckt sky130_belt_sc_18t__buf_4 A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:P VGND:G VPB:P VNB:G
XM0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.825 l=0.15 nf=1
XM1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.825 l=0.15 nf=1
XM2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 nf=2
XM3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=4.05 l=0.15 nf=2
.ends

* buf_8: buf_8    : A<26> -> n1-{2} ; ~A<40> -> n1+{2} ; n1<72> -> X-{4} ; ~n1<144> -> X+{4}
.subckt sky130_belt_sc_18t__buf_8 A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:P VGND:G VPB:P VNB:G
XM0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 nf=2
XM1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2
XM2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 nf=4
XM3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=10.8 l=0.15 nf=4
.ends

* clkbuf_4: clkbuf_4  : A<5> -> n1- ; ~A<15> -> n1+ ; n1<20> -> X-{2} ; ~n1<56> -> X+{2}
.subckt sky130_belt_sc_18t__clkbuf_4 A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:P VGND:G VPB:P VNB:G
XM0 n1 A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.375 l=0.15 nf=1
XM1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.125 l=0.15 nf=1
XM2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=2
XM3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2
.ends

* clkbuf_8: clkbuf_8  : A<11> -> n1- ; ~A<27> -> n1+ ; n1<45> -> X-{4} ; ~n1<125> -> X+{4}
.subckt sky130_belt_sc_18t__clkbuf_8 A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:P VGND:G VPB:P VNB:G
XM0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.825 l=0.15 nf=1
XM1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.025 l=0.15 nf=1
XM2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=3.38 l=0.15 nf=4
XM3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=9.38 l=0.15 nf=4
.ends

* inv_20: inv_20    : A<180> -> Y-{12} ; ~A<448> -> Y+{12}
.subckt sky130_belt_sc_18t__inv_20 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=13.5 l=0.15 nf=12
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=33.6 l=0.15 nf=12
.ends

* inv_24: inv_24    : A<216> -> Y-{18} ; ~A<648> -> Y+{18}
.subckt sky130_belt_sc_18t__inv_24 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=16.2 l=0.15 nf=18
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=48.6 l=0.15 nf=18
.ends

* inv_32: inv_32    : A<288> -> Y-{24} ; ~A<864> -> Y+{24}
.subckt sky130_belt_sc_18t__inv_32 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=21.6 l=0.15 nf=24
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=64.8 l=0.15 nf=24
.ends

* buf_20: buf_20    : A<55> -> n1-{3} ; ~A<110> -> n1+{3} ; n1<180> -> X-{10} ; ~n1<360> -> X+{10}
.subckt sky130_belt_sc_18t__buf_20 A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:P VGND:G VPB:P VNB:G
XM0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=4.125 l=0.15 nf=3
XM1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=8.25 l=0.15 nf=3
XM2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=13.5 l=0.15 nf=10
XM3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=10
.ends

* buf_24: buf_24    : A<56> -> n1-{4} ; ~A<140> -> n1+{4} ; n1<216> -> X-{12} ; ~n1<432> -> X+{12}
.subckt sky130_belt_sc_18t__buf_24 A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:P VGND:G VPB:P VNB:G
XM0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=4
XM1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 nf=4
XM2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=16.2 l=0.15 nf=12
XM3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=32.4 l=0.15 nf=12
.ends

* buf_32: buf_32    : A<88> -> n1-{5} ; ~A<176> -> n1+{5} ; n1<288> -> X-{15} ; ~n1<576> -> X+{15}
.subckt sky130_belt_sc_18t__buf_32 A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:P VGND:G VPB:P VNB:G
XM0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=6.6 l=0.15 nf=5
XM1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=13.2 l=0.15 nf=5
XM2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=21.6 l=0.15 nf=15
XM3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=43.2 l=0.15 nf=15
.ends

* clkinv_20: clkinv_20 : A<180> -> Y-{15} ; ~A<540> -> Y+{15}
.subckt sky130_belt_sc_18t__clkinv_20 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=13.5 l=0.15 nf=15
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=40.5 l=0.15 nf=15
.ends

* clkinv_24: clkinv_24 : A<216> -> Y-{18} ; ~A<648> -> Y+{18}
.subckt sky130_belt_sc_18t__clkinv_24 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=16.2 l=0.15 nf=18
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=48.6 l=0.15 nf=18
.ends

* clkinv_32: clkinv_32 : A<288> -> Y-{24} ; ~A<864> -> Y+{24}
.subckt sky130_belt_sc_18t__clkinv_32 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=21.6 l=0.15 nf=24
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=64.8 l=0.15 nf=24
.ends

* clkbuf_20: clkbuf_20 : A<24> -> n1-{2} ; ~A<72> -> n1+{2} ; n1<95> -> X-{8} ; ~n1<285> -> X+{8}
.subckt sky130_belt_sc_18t__clkbuf_20 A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:P VGND:G VPB:P VNB:G
XM0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=2
XM1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 nf=2
XM2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=7.12 l=0.15 nf=8
XM3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=21.36 l=0.15 nf=8
.ends

* clkbuf_24: clkbuf_24 : A<28> -> n1-{3} ; ~A<85> -> n1+{3} ; n1<114> -> X-{9} ; ~n1<341> -> X+{9}
.subckt sky130_belt_sc_18t__clkbuf_24 A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:P VGND:G VPB:P VNB:G
XM0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 nf=3
XM1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=6.375 l=0.15 nf=3
XM2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=8.55 l=0.15 nf=9
XM3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=25.56 l=0.15 nf=9
.ends

* clkbuf_32: clkbuf_32 : A<38> -> n1-{3} ; ~A<114> -> n1+{3} ; n1<151> -> X-{12} ; ~n1<455> -> X+{12}
.subckt sky130_belt_sc_18t__clkbuf_32 A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:P VGND:G VPB:P VNB:G
XM0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 nf=3
XM1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=8.55 l=0.15 nf=3
XM2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=11.34 l=0.15 nf=12
XM3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=34.14 l=0.15 nf=12
.ends

* Physical cells of sky130_belt_sc_18t (tap, fill, tie, decap, diode), as drawn by belt/cells.py.
* Regenerate: python -m belt layout --physical-cdl cells/physical_18t.cdl (then make netlist)

.subckt sky130_belt_sc_18t__tap VPWR VGND VPB VNB
*.PININFO VPWR:P VGND:G VPB:P VNB:G
* joined through the taps: 0-ohm, as Magic writes ports joined in the layout
R0 VPWR VPB 0
R1 VGND VNB 0
.ends

.subckt sky130_belt_sc_18t__fill_1 VPWR VGND VPB VNB
*.PININFO VPWR:P VGND:G VPB:P VNB:G
.ends

.subckt sky130_belt_sc_18t__fill_2 VPWR VGND VPB VNB
*.PININFO VPWR:P VGND:G VPB:P VNB:G
.ends

.subckt sky130_belt_sc_18t__fill_4 VPWR VGND VPB VNB
*.PININFO VPWR:P VGND:G VPB:P VNB:G
.ends

.subckt sky130_belt_sc_18t__tiehi HI VPWR VGND VPB VNB
*.PININFO HI:O VPWR:P VGND:G VPB:P VNB:G
XM0 lo HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XM1 HI lo VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
.ends

.subckt sky130_belt_sc_18t__tielo LO VPWR VGND VPB VNB
*.PININFO LO:O VPWR:P VGND:G VPB:P VNB:G
XM0 LO hi VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XM1 hi LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
.ends

.subckt sky130_belt_sc_18t__decap_4 VPWR VGND VPB VNB
*.PININFO VPWR:P VGND:G VPB:P VNB:G
XM0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=1.49 l=0.64 nf=1
XM1 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=2.95 l=0.64 nf=1
.ends

.subckt sky130_belt_sc_18t__decap_8 VPWR VGND VPB VNB
*.PININFO VPWR:P VGND:G VPB:P VNB:G
XM0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=1.49 l=2.48 nf=1
XM1 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=2.95 l=2.48 nf=1
.ends

.subckt sky130_belt_sc_18t__diode_2 DIODE VPWR VGND VPB VNB
*.PININFO DIODE:I VPWR:P VGND:G VPB:P VNB:G
XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=9.685e+11 perim=4.28e+06
.ends
