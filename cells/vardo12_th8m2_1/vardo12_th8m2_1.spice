* vardo12_th8m2_1: Y = !(A0+A1+A2+A3+A4+A5+A6+A7 >= 2), the checker's module M_0, giving O_0.
* "Efficient Highly Testable Borden Code Checkers", section II.A, figure 1 with k = 8, m = 2:
* load p (gate tied low) and inputs n1..n8 on node F; the n-dominant inverter t1/t2 gives OUT
* (high when two or more inputs are high); the n-dominant inverter of section III gives Y = O_0.
* Sizing: inputs 0.42/0.15; inverters 0.42/0.15 nfet and pfet (n-dominant by mobility). The
* load's W is written by `make centre`: the middle of the common window of tt_025C_1v80 and
* ss_100C_1v60 on the extracted layout (doc/windows.md). The seed was 1.325 um.
* vardo symmetric A0 A1 A2 A3 A4 A5 A6 A7
* vardo proof
* vardo threshold m=2 load=XP
* vardo place width 11
* vardo place n XT2/f = XN0 = XN1/f = XN2 = XN3/f = XN4 = XN5/f = XN6 = XN7/f = XIN
* vardo place p - | XT1 | - | - | - | - | XP/f | - | XIP | -
.subckt vardo12_th8m2_1 A0 A1 A2 A3 A4 A5 A6 A7 VGND VNB VPB VPWR Y
XN0 F A0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN1 F A1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN2 F A2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN3 F A3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN4 F A4 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN5 F A5 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN6 F A6 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN7 F A7 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP F VGND VPWR VPB sky130_fd_pr__pfet_01v8 W=1.405 L=0.15
XT1 OUT F VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XT2 OUT F VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XIP Y OUT VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XIN Y OUT VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
