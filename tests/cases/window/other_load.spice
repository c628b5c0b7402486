.subckt vardo12_th8m2_1 A0 A1 A2 A3 A4 A5 A6 A7 VGND VNB VPB VPWR Y
XN0 F A0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN1 F A1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN2 F A2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN3 F A3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN4 F A4 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN5 F A5 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN6 F A6 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN7 F A7 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP F VGND VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XT1 OUT F VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XT2 OUT F VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XIP Y OUT VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XIN Y OUT VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
