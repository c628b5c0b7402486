* Stand-ins of the checker's cells on VBP for the test of benches/bias.sp. Each F is an ideal
* source that falls by vdd as its count of units passes the threshold, coupled to VBP through its
* load's gate-drain capacitance, and the rest of the load's gate sits on VGND.
* vardo12_th8m5_1: F falls from 4 to 5 high inputs; 4 fF gate-drain, 6 fF more gate.
.subckt vardo12_th8m5_1 A0 A1 A2 A3 A4 A5 A6 A7 VBP VGND VNB VPB VPWR Y
BF F VGND V = {vdd} * (1 - min(max((V(A0)+V(A1)+V(A2)+V(A3)+V(A4)+V(A5)+V(A6)+V(A7)) / {vdd} - 4, 0), 1))
Cgd VBP F 4f
Cgg VBP VGND 6f
RY Y VGND 1meg
.ends
* vardo12_agg8_1: F falls from 7 to 8 units (A0 to A7 and CLK_N one each, O0 and O1 three each);
* 3 fF gate-drain, 8 fF more gate.
.subckt vardo12_agg8_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK_N O0 O1 VBP VGND VNB VPB VPWR Y
BF F VGND V = {vdd} * (1 - min(max((V(A0)+V(A1)+V(A2)+V(A3)+V(A4)+V(A5)+V(A6)+V(A7)+V(CLK_N)+3*V(O0)+3*V(O1)) / {vdd} - 7, 0), 1))
Cgd VBP F 3f
