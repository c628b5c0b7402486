* Test case for tests/unit/test_netlist.cpp (design-review R3): line 5 is a 0.36 x 0.25 um nfet,
* a size the kit's models do not cover. Must fail, naming line 5.
.subckt nfet_036_025 A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
XN Y A VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.25
.ends
