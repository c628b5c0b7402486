* ladder_nand2: 2-input NAND, Y = !(A & B)
* Test case for tests/unit/test_layout.cpp: place/nand2.spice with two words after width.
* Must fail vardo layout, naming line 4 as garbled.
* vardo place width 3 4
* vardo place n XNA/f = XNB/f
* vardo place p XPA/f = XPB
.subckt ladder_nand2 A B VGND VNB VPB VPWR Y
XNA Y A n1 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ends
