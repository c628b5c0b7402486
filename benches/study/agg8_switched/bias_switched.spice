* vardo12_bias_1 with a switch in its replica (gate on VGND), unit load 3.2 um: 3.43 um each
.subckt bias_switched VGND VNB VPB VPWR VBP
XVP VM VM VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XVN VM VM VGND VNB sky130_fd_pr__nfet_01v8 W=1.26 L=0.15
XRN FR VPWR VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XRS RS VGND VPWR VPB sky130_fd_pr__pfet_01v8 W=3.43 L=0.15
XRL FR VBP RS VPB sky130_fd_pr__pfet_01v8 W=3.43 L=0.15
XM1 D1 FR TAIL VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.5
XM2 VBP VM TAIL VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.5
XM3 D1 D1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.5
XM4 VBP D1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.5
XMT TAIL VM VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=1
.ends
