vardo12_th8m2_1 deep-state derate, second simulation: the slowest single and deep rises of deep_rise_th8m2 in one transient
* Drives: vardo12_th8m2_1 (extracted, or the schematic with --schematic); inputs are piecewise
*   linear with ramps of 83.3 ps from 0 to 100%, Y carries 5 fF and nothing else. Unlike
*   deep_rise_th8m2.sp, which starts each transition from its DC state, one transient walks
*   through the words, so each start state is reached and held by the transient itself.
* Sequence (words as bits A0..A7): A0 and A2 high; at 2 ns A2 falls (2 -> 1 ones, the slowest
*   single-input rise arc of deep_rise_th8m2 at tt_025C_1v80); at 4 ns A1 and A3 to A6 rise
*   (7 ones); at 7 ns A0 to A5 fall, A6 stays (7 -> 1 ones, its slowest deep rise). End 10 ns.
* Measures: single_rise and deep_rise in ps, from the 50% of A2 and of A0 to Y's 50%;
*   rise_ratio = deep_rise / single_rise; levels_bad, the count of the four rest points (before
*   each edge and at the end) where Y is not within 10% of the rail it must hold.
* Limit: context, no limit (signoff/char_study.toml).
.param tr=83.33p
Xdut A0 A1 A2 A3 A4 A5 A6 A7 0 0 vpwr vpwr Y vardo12_th8m2_1
Vdd vpwr 0 {vdd}
Cl Y 0 5f
Va0 A0 0 pwl(0 {vdd} 7n {vdd} {7n+tr} 0)
Va1 A1 0 pwl(0 0 4n 0 {4n+tr} {vdd} 7n {vdd} {7n+tr} 0)
Va2 A2 0 pwl(0 {vdd} 2n {vdd} {2n+tr} 0 4n 0 {4n+tr} {vdd} 7n {vdd} {7n+tr} 0)
Va3 A3 0 pwl(0 0 4n 0 {4n+tr} {vdd} 7n {vdd} {7n+tr} 0)
Va4 A4 0 pwl(0 0 4n 0 {4n+tr} {vdd} 7n {vdd} {7n+tr} 0)
Va5 A5 0 pwl(0 0 4n 0 {4n+tr} {vdd} 7n {vdd} {7n+tr} 0)
Va6 A6 0 pwl(0 0 4n 0 {4n+tr} {vdd})
Va7 A7 0 0
.control
set num_threads=1
tran 1p 10n
let h = v(vpwr)[0] / 2
let vd = v(vpwr)[0]
meas tran single_s trig v(a2) val=$&h fall=1 targ v(y) val=$&h td=2n rise=1
meas tran deep_s trig v(a0) val=$&h fall=1 targ v(y) val=$&h td=7n rise=1
meas tran y1 find v(y) at=1.99n
meas tran y2 find v(y) at=3.99n
meas tran y3 find v(y) at=6.99n
meas tran y4 find v(y) at=10n
let levels_bad = (y1 gt 0.1 * vd) + (y2 lt 0.9 * vd) + (y3 gt 0.1 * vd) + (y4 lt 0.9 * vd)
let single_rise = single_s * 1e12
let deep_rise = deep_s * 1e12
let rise_ratio = deep_s / single_s
echo "single_rise = $&single_rise"
echo "deep_rise = $&deep_rise"
echo "rise_ratio = $&rise_ratio"
echo "levels_bad = $&levels_bad"
.endc
.end
