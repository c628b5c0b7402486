* vardo12_bias_1: VBP, the gate of every biased load in a block.
* The replica, one input nfet on against one unit load on VBP, is held at VM, the threshold of the
* cells' reading inverter, by a five-transistor amplifier that drives VBP. VM comes from a copy of
* that inverter with its input on its output. A load of m - 0.5 units then centres a decision
* between m - 1 and m inputs on.
* Sizing: unit load 2.14 um against the input nfet 0.42/0.15; amplifier pair and mirror 0.84/0.5,
* tail 0.42/1 from VM (the schematic trial of doc/windows.md).
* vardo place width 14
* vardo place n XRN | - | XM1/f = XM2 | XMT/f | XVN_f0/f = XVN_f1
* vardo place p XRL_f0 = XRL_f1/f | - | XM3 | XM4 | - | XVP
.subckt vardo12_bias_1 VGND VNB VPB VPWR VBP
XVP VM VM VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XVN VM VM VGND VNB sky130_fd_pr__nfet_01v8 W=1.26 L=0.15
XRN FR VPWR VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XRL FR VBP VPWR VPB sky130_fd_pr__pfet_01v8 W=2.14 L=0.15
XM1 D1 FR TAIL VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.5
XM2 VBP VM TAIL VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.5
XM3 D1 D1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.5
XM4 VBP D1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.5
XMT TAIL VM VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=1
.ends
