* Test case for tests/unit/test_netlist.cpp: line 5 names a device that vardo12 does not draw
* (the kit's 5 V nfet). Must fail, naming line 5 and the device.
.subckt unknown_model A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
XN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
.ends
