* Test case for tests/unit/test_netlist.cpp: the .subckt on line 3 lists no VPWR port, though
* the pfet uses the net. Must fail, naming VPWR and line 3.
.subckt missing_vpwr A VGND VNB VPB Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
.ends
