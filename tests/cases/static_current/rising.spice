* Stand-in ratioed cells for the test of benches/static_current.sp: each draws 1 uA per volt on
* input k times k + 1 (A0 to A7, then CLK_N, O0, O1), so the largest current comes late in the word loop.
.subckt vardo12_th8m2_1 A0 A1 A2 A3 A4 A5 A6 A7 VGND VNB VPB VPWR Y
B1 VPWR VGND I = 1e-6 * (1*V(A0) + 2*V(A1) + 3*V(A2) + 4*V(A3) + 5*V(A4) + 6*V(A5) + 7*V(A6) + 8*V(A7))
R1 Y VGND 1k
.ends
.subckt vardo12_th8m5_1 A0 A1 A2 A3 A4 A5 A6 A7 VBP VGND VNB VPB VPWR Y
B1 VPWR VGND I = 1e-6 * (1*V(A0) + 2*V(A1) + 3*V(A2) + 4*V(A3) + 5*V(A4) + 6*V(A5) + 7*V(A6) + 8*V(A7))
R1 Y VGND 1k
.ends
.subckt vardo12_agg8_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK_N O0 O1 VBP VGND VNB VPB VPWR Y
B1 VPWR VGND I = 1e-6 * (1*V(A0) + 2*V(A1) + 3*V(A2) + 4*V(A3) + 5*V(A4) + 6*V(A5) + 7*V(A6) + 8*V(A7) + 9*V(CLK_N) + 10*V(O0) + 11*V(O1))
R1 Y VGND 1k
.ends
