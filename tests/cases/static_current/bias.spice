* Stand-in vardo12_bias_1 for the test of benches/static_current.sp: VBP held at the parameter
* vbp_set, 100 uA from VPWR.
.subckt vardo12_bias_1 VGND VNB VPB VPWR VBP
Vset VBP VGND {vbp_set}
R1 VPWR VGND 18k
.ends
