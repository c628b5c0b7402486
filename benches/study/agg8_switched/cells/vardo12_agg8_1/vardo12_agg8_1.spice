* vardo12_agg8_1 with switched loads on VBP, a study schematic: each load is a switch pfet (gate O1,
* O0, VGND or CLK_N) in series with a pfet on VBP of the same W, at a unit load of 3.2 um.
* vardo symmetric A0 A1 A2 A3 A4 A5 A6 A7
* vardo aggregate XPO1=3 XPO0=3 XPM=1 XPCLK=1
* vardo bias bias_switched
.subckt vardo12_agg8_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK_N O0 O1 VBP VGND VNB VPB VPWR Y
XN0 F A0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN1 F A1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN2 F A2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN3 F A3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN4 F A4 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN5 F A5 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN6 F A6 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN7 F A7 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XSO1 SO1 O1 VPWR VPB sky130_fd_pr__pfet_01v8 W=9.6 L=0.15
XPO1 F VBP SO1 VPB sky130_fd_pr__pfet_01v8 W=9.6 L=0.15
XSO0 SO0 O0 VPWR VPB sky130_fd_pr__pfet_01v8 W=9.6 L=0.15
XPO0 F VBP SO0 VPB sky130_fd_pr__pfet_01v8 W=9.6 L=0.15
XSM SM VGND VPWR VPB sky130_fd_pr__pfet_01v8 W=3.2 L=0.15
XPM F VBP SM VPB sky130_fd_pr__pfet_01v8 W=3.2 L=0.15
XSCLK SCLK CLK_N VPWR VPB sky130_fd_pr__pfet_01v8 W=3.2 L=0.15
XPCLK F VBP SCLK VPB sky130_fd_pr__pfet_01v8 W=3.2 L=0.15
XIP Y F VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XIN Y F VGND VNB sky130_fd_pr__nfet_01v8 W=1.26 L=0.15
.ends
