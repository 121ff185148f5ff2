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
