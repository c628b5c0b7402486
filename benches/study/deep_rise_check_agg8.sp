vardo12_agg8_1 deep-state derate, second simulation: the slowest single-input fall and the slowest 11-unit fall of deep_rise_agg8 in one transient
* Drives: vardo12_agg8_1 (extracted, or the schematic with --schematic) with vardo12_bias_1 on VBP
*   as in its fixture; inputs are piecewise linear with ramps of 83.3 ps from 0 to 100%, Y carries
*   5 fF and nothing else. One transient walks through the words, so each start state is reached
*   and held by the transient itself, where deep_rise_agg8.sp sets it by a DC operating point.
* Sequence (A0 to A3 high throughout): O0 and O1 high (10 units); at 2 ns O1 falls (7 units, the
*   slowest single-input fall arc of deep_rise_agg8 at tt_025C_1v80); at 4 ns O1 and CLK_N rise
*   (11 units); at 7 ns O0 and CLK_N fall together (7 units, its slowest derate). End 10 ns.
* Measures: single_fall from O1's 50% and deep11_fall from CLK_N's 50% to Y's 50%, in ps;
*   levels_bad, the count of the four rest points (before each edge and at the end) where Y is
*   not within 10% of the rail it must hold.
* Limit: context, no limit (signoff/char_study.toml).
.param tr=83.33p
Xdut A0 A1 A2 A3 A4 A5 A6 A7 CLK_N O0 O1 vbp 0 0 vpwr vpwr Y vardo12_agg8_1
Xbias 0 0 vpwr vpwr vbp vardo12_bias_1
Vdd vpwr 0 {vdd}
Cl Y 0 5f
Va0 A0 0 {vdd}
Va1 A1 0 {vdd}
Va2 A2 0 {vdd}
Va3 A3 0 {vdd}
Va4 A4 0 0
Va5 A5 0 0
Va6 A6 0 0
Va7 A7 0 0
Vc CLK_N 0 pwl(0 0 4n 0 {4n+tr} {vdd} 7n {vdd} {7n+tr} 0)
Vo0 O0 0 pwl(0 {vdd} 7n {vdd} {7n+tr} 0)
Vo1 O1 0 pwl(0 {vdd} 2n {vdd} {2n+tr} 0 4n 0 {4n+tr} {vdd})
.control
set num_threads=1
tran 1p 10n
let h = v(vpwr)[0] / 2
let vd = v(vpwr)[0]
meas tran single_s trig v(o1) val=$&h fall=1 targ v(y) val=$&h td=2n fall=1
meas tran deep_s trig v(clk_n) val=$&h fall=1 targ v(y) val=$&h td=7n fall=1
meas tran y1 find v(y) at=1.99n
meas tran y2 find v(y) at=3.99n
meas tran y3 find v(y) at=6.99n
meas tran y4 find v(y) at=10n
let levels_bad = (y1 lt 0.9 * vd) + (y2 gt 0.1 * vd) + (y3 lt 0.9 * vd) + (y4 gt 0.1 * vd)
let single_fall = single_s * 1e12
let deep11_fall = deep_s * 1e12
echo "single_fall = $&single_fall"
echo "deep11_fall = $&deep11_fall"
echo "levels_bad = $&levels_bad"
.endc
.end
