* vardo12_bias_1 stand-in for the test of benches/bias.sp: VBP follows 2/9 of VPWR through 100 kohm,
* FR lies 10 mV above VM, and 100 uA flows from VPWR.
.subckt vardo12_bias_1 VGND VNB VPB VPWR VBP
E1 target VGND VPWR VGND 0.2222222
R1 target VBP 100k
Vfr fr VGND 0.71
Vvm vm VGND 0.70
R2 VPWR VGND 18k
.ends
