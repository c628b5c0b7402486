* ladder_th4m2: Y = (A0+A1+A2+A3 >= 2), "Efficient Highly Testable Borden Code Checkers" II.A, figure 1
* vardo symmetric A0 A1 A2 A3
* vardo proof
.subckt ladder_th4m2 A0 A1 A2 A3 VGND VNB VPB VPWR Y
XN0 F A0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN1 F A1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN2 F A2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN3 F A3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP F VGND VPWR VPB sky130_fd_pr__pfet_01v8 W=1.325 L=0.15
XT1 Y F VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XT2 Y F VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
