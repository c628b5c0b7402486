* ladder_aoi22: and-or-invert, Y = !(A1 & A2 | B1 & B2)
.subckt ladder_aoi22 A1 A2 B1 B2 VGND VNB VPB VPWR Y
XNA1 Y A1 na VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XNA2 na A2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XNB1 Y B1 nb VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XNB2 nb B2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XPA1 pm A1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XPA2 pm A2 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XPB1 Y B1 pm VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XPB2 Y B2 pm VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ends
