Supply current of vardo12_bias_1's schematic by branch: the VM copy, the replica and the amplifier
.include header.spice
* the cell's schematic with one supply a branch
.subckt bias_split VGND VPVM VPR VPA VBP
XVP VM VM VPVM VPVM sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XVN VM VM VGND VGND sky130_fd_pr__nfet_01v8 W=1.26 L=0.15
XRN FR VPR VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XRL FR VBP VPR VPR sky130_fd_pr__pfet_01v8 W=2.14 L=0.15
XM1 D1 FR TAIL VGND sky130_fd_pr__nfet_01v8 W=0.84 L=0.5
XM2 VBP VM TAIL VGND sky130_fd_pr__nfet_01v8 W=0.84 L=0.5
XM3 D1 D1 VPA VPA sky130_fd_pr__pfet_01v8 W=0.84 L=0.5
XM4 VBP D1 VPA VPA sky130_fd_pr__pfet_01v8 W=0.84 L=0.5
XMT TAIL VM VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=1
.ends
Vdd vpwr 0 {vdd}
Vvm vpwr vvm 0
Vrep vpwr vrep 0
Vamp vpwr vamp 0
X1 0 vvm vrep vamp vbp bias_split
.control
set num_threads=1
op
let ivm = i(vvm) * 1e6
let irep = i(vrep) * 1e6
let iamp = i(vamp) * 1e6
echo "vm_copy_ua = $&ivm"
echo "replica_ua = $&irep"
echo "amplifier_ua = $&iamp"
.endc
.end
