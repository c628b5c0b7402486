kick_moscap: gate capacitance a um² of a pfet MOS capacitor from VBP to VPWR
.include header.spice
* gate on VBP (its DC value at tt_025C_1v80 and at ss_100C_1v60), source, drain and well on VPWR
Vdd vpwr 0 {vdd}
Vlow glow 0 0.4227
Vhigh ghigh 0 0.4478
Xlow vpwr glow vpwr vpwr sky130_fd_pr__pfet_01v8 W=1.835 L=2
Xhigh vpwr ghigh vpwr vpwr sky130_fd_pr__pfet_01v8 W=1.835 L=2
.control
set num_threads=1
op
let low_ff_um2 = @m.xlow.msky130_fd_pr__pfet_01v8[cgg] * 1e15 / (1.835 * 2)
let high_ff_um2 = @m.xhigh.msky130_fd_pr__pfet_01v8[cgg] * 1e15 / (1.835 * 2)
echo "low_ff_um2 = $&low_ff_um2"
echo "high_ff_um2 = $&high_ff_um2"
.endc
.end
