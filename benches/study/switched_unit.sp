VBP of vardo12_bias_1 with a switch in series with the replica's load, against the unit load
.include header.spice
* the bias cell's schematic with the replica's load split into a switch (gate on VGND, W ws)
* and the VBP pfet (W wr)
.param wr=2.14 ws=2.14
.subckt bias_switched VGND VNB VPB VPWR VBP
XVP VM VM VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XVN VM VM VGND VNB sky130_fd_pr__nfet_01v8 W=1.26 L=0.15
XRN FR VPWR VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XRS RS VGND VPWR VPB sky130_fd_pr__pfet_01v8 W={ws} L=0.15
XRL FR VBP RS VPB sky130_fd_pr__pfet_01v8 W={wr} L=0.15
XM1 D1 FR TAIL VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.5
XM2 VBP VM TAIL VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.5
XM3 D1 D1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.5
XM4 VBP D1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.5
XMT TAIL VM VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=1
.ends
Vdd vpwr 0 {vdd}
X1 0 0 vpwr vpwr vbp bias_switched
.control
set num_threads=1
* switch W as a multiple of the load's: 1 and 2
foreach k 1 2
  foreach u 2.0 2.4 2.8 3.2
    let w = $u * 7.5 / 7
    let w2 = $k * w
    alterparam wr = $&w
    alterparam ws = $&w2
    reset
    op
    echo "switch $k unit $u vbp_v = $&v(vbp)"
    destroy all
  end
end
.endc
.end
