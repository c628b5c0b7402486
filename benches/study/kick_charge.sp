kick_charge: charge that the loads of M_1 and A1 draw from a held VBP when their F nodes fall
.include header.spice
* F levels of the clk-low kick at tt_025C_1v80 (schematic, benches/bias.sp), VBP at its DC value
.param vbp=0.4227 m1_hi=1.8 m1_lo=0.3579 a1_hi=1.1513 a1_lo=0.6788
Vdd vpwr 0 {vdd}
Vgm gm 0 {vbp}
Vga ga 0 {vbp}
Vfm fm 0 pwl(0 {m1_hi} 1n {m1_hi} 1.1n {m1_lo})
Vfa fa 0 pwl(0 {a1_hi} 1n {a1_hi} 1.1n {a1_lo})
Xm1 fm gm vpwr vpwr sky130_fd_pr__pfet_01v8 W=9.63 L=0.15
Xa1 fa ga vpwr vpwr sky130_fd_pr__pfet_01v8 W=16.1 L=0.15
.control
set num_threads=1
tran 1p 3n
* the charge that each held gate takes, out of its source's + node (negative i)
let qm = integ(i(vgm))
let qa = integ(i(vga))
let load_m_fc = -qm[length(qm) - 1] * 1e15
let load_a_fc = -qa[length(qa) - 1] * 1e15
* overlap and fringe alone: (cgdo + cf) of pshort_model, 0.0645 fF/um, times W and the swing
let overlap_m_fc = 0.0645 * 9.63 * (1.8 - 0.3579)
let overlap_a_fc = 0.0645 * 16.1 * (1.1513 - 0.6788)
echo "load_m_fc = $&load_m_fc"
echo "load_a_fc = $&load_a_fc"
echo "overlap_m_fc = $&overlap_m_fc"
echo "overlap_a_fc = $&overlap_a_fc"
.endc
.end
