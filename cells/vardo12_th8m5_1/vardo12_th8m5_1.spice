* vardo12_th8m5_1: Y = !(A0+A1+A2+A3+A4+A5+A6+A7 >= 5), the checker's module M_1, giving O_1.
* "Efficient Highly Testable Borden Code Checkers", section II.A, figure 1 with k = 8, m = 5:
* load p and inputs n1..n8 on node F; the n-dominant inverter t1/t2 gives OUT (high when five or
* more inputs are high); the n-dominant inverter of section III gives Y = O_1.
* The load's gate is on VBP from vardo12_bias_1, whose replica holds one input nfet against one
* unit load (2.14 um) at the threshold of a reading inverter of pfet 0.42 and nfet 1.26; t1/t2
* has those sizes, so that one VBP serves this cell and vardo12_agg8_1.
* Sizing: inputs 0.42/0.15; the load of 4.5 units (4.5 x 2.14 um, 9.63 um on its fingers' grid);
* the output inverter 0.42/0.15 nfet and pfet.
* vardo symmetric A0 A1 A2 A3 A4 A5 A6 A7
* vardo threshold m=5 load=XP
* vardo bias vardo12_bias_1
* vardo place width 18
* vardo place n XIN/f = XN0 = XN1/f = XN2 = XN3/f = XN4 = XN5/f = XN6 = XN7/f | - | - | - | - | - | - | XT2_f0 = XT2_f1/f
* vardo place p XIP | - | - | - | - | - | - | - | - | XP_f0/f = XP_f1 = XP_f2/f = XP_f3 = XP_f4/f = XP_f5 | - | XT1/f
.subckt vardo12_th8m5_1 A0 A1 A2 A3 A4 A5 A6 A7 VBP VGND VNB VPB VPWR Y
XN0 F A0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN1 F A1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN2 F A2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN3 F A3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN4 F A4 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN5 F A5 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN6 F A6 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN7 F A7 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP F VBP VPWR VPB sky130_fd_pr__pfet_01v8 W=9.63 L=0.15
XT1 OUT F VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XT2 OUT F VGND VNB sky130_fd_pr__nfet_01v8 W=1.26 L=0.15
XIP Y OUT VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XIN Y OUT VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
