kick_moscap: gate capacitance a um² of a pfet MOS capacitor from VBP to VPWR
.include header.spice
* gate on VBP (its DC value at tt_025C_1v80 and at ss_100C_1v60), source, drain and well on VPWR
Vdd vpwr 0 {vdd}
Vlow glow 0 0.4227
Vhigh ghigh 0 0.4478
Xlow vpwr glow vpwr vpwr sky130_fd_pr__pfet_01v8 W=1.835 L=2
Xhigh vpwr ghigh vpwr vpwr sky130_fd_pr__pfet_01v8 W=1.835 L=2
* densities in fF/um², from the intrinsic cgg of each device
.control
set num_threads=1
op
let low_density = @m.xlow.msky130_fd_pr__pfet_01v8[cgg] * 1e15 / (1.835 * 2)
let high_density = @m.xhigh.msky130_fd_pr__pfet_01v8[cgg] * 1e15 / (1.835 * 2)
echo "low_density = $&low_density"
echo "high_density = $&high_density"
.endc
.end
