* Test case for tests/unit/test_netlist.cpp: line 5 has W = 0.422 um, off the 5 nm grid.
* Must fail, naming line 5.
.subckt off_grid A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.422 L=0.15
.ends
