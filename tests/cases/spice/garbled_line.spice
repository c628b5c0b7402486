* Test case for tests/unit/test_netlist.cpp: line 5 is a device line cut short (no body, no model).
* Must fail, naming line 5.
.subckt garbled_line A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
XN Y A VGND
.ends
