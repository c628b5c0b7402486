* agg2b: agg2 with its loads on VBP for the window tests, Y = (A0+A1 >= 1 + !G); XPG is switched by XSG
* vardo aggregate XPG=1 XPM=1
* vardo bias vardo12_bias_1
.subckt agg2b A0 A1 G VGND VNB VPB VPWR VBP Y
XN0 F A0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN1 F A1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XSG S G VPWR VPB sky130_fd_pr__pfet_01v8 W=2 L=0.15
XPG F VBP S VPB sky130_fd_pr__pfet_01v8 W=2 L=0.15
XPM F VBP VPWR VPB sky130_fd_pr__pfet_01v8 W=2 L=0.15
XIP Y F VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XIN Y F VGND VNB sky130_fd_pr__nfet_01v8 W=1.26 L=0.15
.ends
