* Cells for tests/test_characterize.py: deliberately broken ones and a port-order pair.
* nopd_inv_1: an inverter without its pull-down: the output never falls.
.subckt test__nopd_inv_1 A Y VPWR VGND VPB VNB
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.02 l=0.15
.ends
* osc_inv_1: an inverter with a discontinuous behavioural current source on its output:
* no DC solution can be found and the transient aborts.
.subckt test__osc_inv_1 A Y VPWR VGND VPB VNB
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.675 l=0.15
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.02 l=0.15
B1 Y VGND I = 1e-3*tanh(1e6*(V(A)-0.9))*(V(Y)>0.9 ? 1e9 : -1e9)
.ends
* perm_inv_1: inv_1 of the library with its ports in another order (as Magic writes them).
.subckt test__perm_inv_1 VGND Y VPB A VNB VPWR
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.675 l=0.15 nf=1
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.02 l=0.15 nf=1
.ends
* ord_inv_1: the same devices with the library's port order.
.subckt test__ord_inv_1 A Y VPWR VGND VPB VNB
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.675 l=0.15 nf=1
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.02 l=0.15 nf=1
.ends
