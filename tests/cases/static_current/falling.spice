* Stand-in ratioed cells for the test of benches/static_current.sp: each draws 1 uA per volt on
* input k times n - k (n = 8 inputs, or 11 with CLK_N, O0, O1), so the largest current comes early in the word loop.
.subckt vardo12_th8m2_1 A0 A1 A2 A3 A4 A5 A6 A7 VGND VNB VPB VPWR Y
B1 VPWR VGND I = 1e-6 * (8*V(A0) + 7*V(A1) + 6*V(A2) + 5*V(A3) + 4*V(A4) + 3*V(A5) + 2*V(A6) + 1*V(A7))
R1 Y VGND 1k
.ends
.subckt vardo12_th8m5_1 A0 A1 A2 A3 A4 A5 A6 A7 VBP VGND VNB VPB VPWR Y
B1 VPWR VGND I = 1e-6 * (8*V(A0) + 7*V(A1) + 6*V(A2) + 5*V(A3) + 4*V(A4) + 3*V(A5) + 2*V(A6) + 1*V(A7))
R1 Y VGND 1k
.ends
.subckt vardo12_agg8_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK_N O0 O1 VBP VGND VNB VPB VPWR Y
B1 VPWR VGND I = 1e-6 * (11*V(A0) + 10*V(A1) + 9*V(A2) + 8*V(A3) + 7*V(A4) + 6*V(A5) + 5*V(A6) + 4*V(A7) + 3*V(CLK_N) + 2*V(O0) + 1*V(O1))
R1 Y VGND 1k
.ends
