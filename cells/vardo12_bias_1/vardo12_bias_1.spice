* vardo12_bias_1: VBP, the gate of every biased load in a block.
* A replica of vardo12_agg8_1's narrowest decision (seven inputs on against 7.5 unit loads,
* scaled to one input nfet against 7.5/7 of a unit load) is held at VM, the threshold of the
* cell's reading inverter, by a five-transistor amplifier that drives VBP. VM comes from a copy
* of that inverter with its input on its output.
* Sizing: unit load 2.0 um, so the replica's load is 2.14 um; amplifier pair and mirror
* 0.84/0.5, tail 0.42/1 from VM (the schematic trial of doc/windows.md).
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
