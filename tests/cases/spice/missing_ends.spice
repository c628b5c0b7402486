* Test case for tests/unit/test_netlist.cpp: the .subckt on line 3 has no .ends.
* Must fail, naming .ends.
.subckt missing_ends A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
