* vardo12_agg8_1: Y = (A0+A1+A2+A3+A4+A5+A6+A7 >= 3*!O0 + 3*!O1 + 1 + !CLK_N), the checker's module A.
* "Efficient Highly Testable Borden Code Checkers", section II.A, figure 2 with V = (3, 3, 1, 1)
* and Y = (O1, O0, 0, CLK_N): loads p_O1 and p_O0 (weight 3), p_m (weight 1, gate tied low) and
* p_clk (weight 1) against inputs n1..n8 on node F; the n-dominant inverter gives Y.
* Sizing: inputs 0.42/0.15; loads at relation (2)'s mid ratios V_i - 1/8 of a unit load of
* 0.9 um (2.59 um and 0.79 um), the static baseline; the inverter's nfet 1.26 um against its
* pfet 0.42 um puts its threshold below the middle of F's swing.
* vardo symmetric A0 A1 A2 A3 A4 A5 A6 A7
* vardo aggregate XPO1=3 XPO0=3 XPM=1 XPCLK=1
* vardo place width 16
* vardo place n XN0 = XN1/f = XN2 = XN3/f = XN4 = XN5/f = XN6 | XN7 | XIN_f0/f = XIN_f1
* vardo place p XPO0_f0 = XPO0_f1/f = XPO1_f0 = XPO1_f1/f | - | XPCLK = XPM/f | - | XIP | -
.subckt vardo12_agg8_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK_N O0 O1 VGND VNB VPB VPWR Y
XN0 F A0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN1 F A1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN2 F A2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN3 F A3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN4 F A4 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN5 F A5 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN6 F A6 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN7 F A7 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPO1 F O1 VPWR VPB sky130_fd_pr__pfet_01v8 W=2.65 L=0.15
XPO0 F O0 VPWR VPB sky130_fd_pr__pfet_01v8 W=2.65 L=0.15
XPM F VGND VPWR VPB sky130_fd_pr__pfet_01v8 W=0.81 L=0.15
XPCLK F CLK_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.81 L=0.15
XIP Y F VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XIN Y F VGND VNB sky130_fd_pr__nfet_01v8 W=1.26 L=0.15
.ends
