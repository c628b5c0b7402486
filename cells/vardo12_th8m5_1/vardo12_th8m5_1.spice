* vardo12_th8m5_1: Y = !(A0+A1+A2+A3+A4+A5+A6+A7 >= 5), the checker's module M_1, giving O_1.
* "Efficient Highly Testable Borden Code Checkers", section II.A, figure 1 with k = 8, m = 5:
* load p (gate tied low) and inputs n1..n8 on node F; the n-dominant inverter t1/t2 gives OUT
* (high when five or more inputs are high); the n-dominant inverter of section III gives Y = O_1.
* Sizing: inputs 0.42/0.15; inverters 0.42/0.15 nfet and pfet. The load's W is written by
* `make centre` from the windows of tt_025C_1v80 and ss_100C_1v60 on the extracted layout, which
* do not overlap at minimum L, so it sits in the middle of the gap (docs/windows.md). The seed
* was 4.05 um.
* vardo symmetric A0 A1 A2 A3 A4 A5 A6 A7
* vardo threshold m=5 load=XP
.subckt vardo12_th8m5_1 A0 A1 A2 A3 A4 A5 A6 A7 VGND VNB VPB VPWR Y
XN0 F A0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN1 F A1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN2 F A2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN3 F A3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN4 F A4 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN5 F A5 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN6 F A6 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN7 F A7 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP F VGND VPWR VPB sky130_fd_pr__pfet_01v8 W=4.335 L=0.15
XT1 OUT F VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XT2 OUT F VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XIP Y OUT VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XIN Y OUT VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
