* agg2: a (1, 1) aggregate-ones cell of two inputs for the window tests, Y = (A0+A1 >= 1 + !G)
* vardo aggregate XPG=1 XPM=1
.subckt agg2 A0 A1 G VGND VNB VPB VPWR Y
XN0 F A0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN1 F A1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPG F G VPWR VPB sky130_fd_pr__pfet_01v8 W=0.9 L=0.15
XPM F VGND VPWR VPB sky130_fd_pr__pfet_01v8 W=0.9 L=0.15
XIP Y F VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XIN Y F VGND VNB sky130_fd_pr__nfet_01v8 W=1.26 L=0.15
.ends
