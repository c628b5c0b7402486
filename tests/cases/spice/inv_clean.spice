* Test case for tests/unit/test_netlist.cpp: a clean inverter, read without error.
* Ports A VGND VNB VPB VPWR Y; nfet 0.42/0.15 um, pfet 0.63/0.15 um.
.subckt inv_clean A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
.ends
