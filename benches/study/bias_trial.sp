Corner-tracking bias trial: replica, reading-inverter threshold and a five-transistor amplifier on agg8's narrowest decision
.include header.spice
* VM: the reading inverter of vardo12_agg8_1 (pfet 0.42, nfet 1.26) with its input on its output
XVP vm vm vddb vddb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XVN vm vm 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
* replica of 7 inputs on against 7.5 load units, scaled to one input
XRN fr vddb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRL fr vbp vddb vddb sky130_fd_pr__pfet_01v8 w=2.143 l=0.15
* amplifier: nfet pair on FR and VM, pfet mirror, tail from VM; VBP rises with FR
XM1 d1 fr tail 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XM2 vbp vm tail 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XM3 d1 d1 vddb vddb sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XM4 vbp d1 vddb vddb sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XMT tail vm 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1
Cvbp vbp 0 200f
* the decision: eight inputs against 7 and against 8 unit loads of 2.0 um on VBP
XL7_0 f7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XL7_1 f7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XL7_2 f7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XL7_3 f7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XL7_4 f7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XL7_5 f7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XL7_6 f7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XN7_0 f7 g7_0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Vg7_0 g7_0 0 0
XN7_1 f7 g7_1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Vg7_1 g7_1 0 0
XN7_2 f7 g7_2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Vg7_2 g7_2 0 0
XN7_3 f7 g7_3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Vg7_3 g7_3 0 0
XN7_4 f7 g7_4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Vg7_4 g7_4 0 0
XN7_5 f7 g7_5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Vg7_5 g7_5 0 0
XN7_6 f7 g7_6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Vg7_6 g7_6 0 0
XN7_7 f7 g7_7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Vg7_7 g7_7 0 0
XP7 y7 f7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN7 y7 f7 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XL8_0 f8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XL8_1 f8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XL8_2 f8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XL8_3 f8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XL8_4 f8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XL8_5 f8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XL8_6 f8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XL8_7 f8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XN8_0 f8 g8_0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Vg8_0 g8_0 0 0
XN8_1 f8 g8_1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Vg8_1 g8_1 0 0
XN8_2 f8 g8_2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Vg8_2 g8_2 0 0
XN8_3 f8 g8_3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Vg8_3 g8_3 0 0
XN8_4 f8 g8_4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Vg8_4 g8_4 0 0
XN8_5 f8 g8_5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Vg8_5 g8_5 0 0
XN8_6 f8 g8_6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Vg8_6 g8_6 0 0
XN8_7 f8 g8_7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Vg8_7 g8_7 0 0
XP8 y8 f8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN8 y8 f8 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
.control
set num_threads=1
* loop state lives in the const plot, as in benches/th8m2_mismatch.sp
op
set vds = "$&v(vdd)"
destroy all
setplot const
let vd = $vds
* state A: seven inputs on in both copies; 7 units must lose (Y high), 8 must win (Y low)
alter vg7_0 dc = $&vd
alter vg8_0 dc = $&vd
alter vg7_1 dc = $&vd
alter vg8_1 dc = $&vd
alter vg7_2 dc = $&vd
alter vg8_2 dc = $&vd
alter vg7_3 dc = $&vd
alter vg8_3 dc = $&vd
alter vg7_4 dc = $&vd
alter vg8_4 dc = $&vd
alter vg7_5 dc = $&vd
alter vg8_5 dc = $&vd
alter vg7_6 dc = $&vd
alter vg8_6 dc = $&vd
alter vg7_7 dc = 0
alter vg8_7 dc = 0
op
let oka = (v(y7) ge 0.9 * $vds) + (v(y8) le 0.1 * $vds)
let err = (v(fr) - v(vm)) * 1000
let ib = -i(vddb) * 1e6
echo "vbp_v = $&v(vbp)"
echo "replica_offset_mv = $&err"
echo "ibias_ua = $&ib"
set oka = "$&oka"
destroy all
setplot const
* state B: six inputs against 7 units (Y low), eight against 8 (Y high)
alter vg7_0 dc = $&vd
alter vg8_0 dc = $&vd
alter vg7_1 dc = $&vd
alter vg8_1 dc = $&vd
alter vg7_2 dc = $&vd
alter vg8_2 dc = $&vd
alter vg7_3 dc = $&vd
alter vg8_3 dc = $&vd
alter vg7_4 dc = $&vd
alter vg8_4 dc = $&vd
alter vg7_5 dc = $&vd
alter vg8_5 dc = $&vd
alter vg7_6 dc = 0
alter vg8_6 dc = $&vd
alter vg7_7 dc = 0
alter vg8_7 dc = $&vd
op
let ok = (v(y7) le 0.1 * $vds) + (v(y8) ge 0.9 * $vds) + $oka
echo "ok_words = $&ok"
.endc
.end
