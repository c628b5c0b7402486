* vardo12_agg8_1: Y = (A0+A1+A2+A3+A4+A5+A6+A7 + 3*O0 + 3*O1 + CLK_N >= 8), the checker's module A.
* "Efficient Highly Testable Borden Code Checkers", section II.A, figure 2 with V = (3, 3, 1, 1) and
* Y = (O1, O0, 0, CLK_N), in its single-threshold form: 8 - 3*O0 - 3*O1 - CLK_N is the paper's
* right side, so every setting of O0, O1 and CLK_N makes the same 7-against-8 decision on node F.
* Unit nfets pull F down (one on each of A0 to A7 and CLK_N, three on each of O0 and O1) against
* one load of 7.5 units with its gate on VBP; the n-dominant inverter reads F and gives Y.
* A unit is the replica load of vardo12_bias_1 (2.14 um), the load that one input nfet balances at
* the reading inverter's threshold, so 7.5 units (16.05 um) centre the decision between 7 and 8
* units on.
* Sizing: unit nfets 0.42/0.15 as the replica's input; the load seeded at 16.1 um (7.5 units on
* the grid of 14 fingers) and centred at 15.96 um by make centre; the reading inverter pfet 0.42
* and nfet 1.26, as the bias cell's copy of it.
* The load takes 14 fingers of 1.14 um where nine of 1.785 um would do, because the shorter p row
* leaves two more tracks in the band for gate contacts and lets the load sit over the input nfets.
* vardo symmetric A0 A1 A2 A3 A4 A5 A6 A7 CLK_N
* vardo threshold m=8 load=XP sense=high O0=3 O1=3
* vardo bias vardo12_bias_1
* vardo fingers XP=14
* vardo place width 21
* vardo place n XN0 = XN1/f = XN2 = XN3/f | XN4/f = XN5 = XN6/f = XN7 = XNC/f = XO1A = XO1B/f = XO1C = XO0B/f = XO0C = XO0A/f | XIN_f0/f = XIN_f1
* vardo place p - | XP_f0 = XP_f1/f = XP_f2 | XP_f3/f = XP_f4 = XP_f5/f = XP_f6 = XP_f7/f = XP_f8 = XP_f9/f = XP_f10 = XP_f11/f = XP_f12 = XP_f13/f | - | XIP
.subckt vardo12_agg8_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK_N O0 O1 VBP VGND VNB VPB VPWR Y
XN0 F A0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN1 F A1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN2 F A2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN3 F A3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN4 F A4 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN5 F A5 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN6 F A6 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN7 F A7 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNC F CLK_N VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XO0A F O0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XO0B F O0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XO0C F O0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XO1A F O1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XO1B F O1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XO1C F O1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP F VBP VPWR VPB sky130_fd_pr__pfet_01v8 W=15.96 L=0.15
XIP Y F VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XIN Y F VGND VNB sky130_fd_pr__nfet_01v8 W=1.26 L=0.15
.ends
