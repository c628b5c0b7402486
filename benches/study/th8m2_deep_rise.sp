vardo12_th8m2_1 deep-state rise: single-input arcs against the 7 -> 1 ones transition (issue 6, case 2)
* Drives: extracted vardo12_th8m2_1, inputs from ideal straight ramps 0 to {vdd} in 83.3 ps
*   (50 ps 20-80), Y loaded with 5 fF and nothing else; A2..A6 switch with A1; A7 held low.
* Measures: delay from the switching input's 50% to Y's 50%, in ps, for
*   single_rise  A1 high, A0 falls (2 -> 1 ones), Y rises
*   single_fall  A1 high, A0 rises (1 -> 2 ones), Y falls
*   deep_rise    A0 high, A1..A6 fall together (7 -> 1 ones), Y rises
*   deep_fall    A0 high, A1..A6 rise together (1 -> 7 ones), Y falls
*   rise_ratio = deep_rise / single_rise; vf2_mv, vf7_mv: V(F) at rest with 2 and 7 ones, in mV.
* Writes the A0, A1, F and Y waveforms to wave.txt for benches/study/crossings.py.
* Limit: context, no limit.
Xdut A0 A1 A2 A3 A4 A5 A6 A7 0 0 vpwr vpwr Y vardo12_th8m2_1
Vdd vpwr 0 {vdd}
Cl Y 0 5f
* Sequence: 0-1 ns 2 ones (A0, A1); 1 ns A0 falls; 3 ns A0 rises; 5 ns A2..A6 rise (7 ones);
* 7 ns A1..A6 fall (1 one, A0); 9 ns A1..A6 rise (7 ones); end 11 ns.
.param tr = 83.33p
Va0 A0 0 pwl(0 {vdd} 1n {vdd} {1n+tr} 0 3n 0 {3n+tr} {vdd})
Va1 A1 0 pwl(0 {vdd} 7n {vdd} {7n+tr} 0 9n 0 {9n+tr} {vdd})
Va2 A2 0 pwl(0 0 5n 0 {5n+tr} {vdd} 7n {vdd} {7n+tr} 0 9n 0 {9n+tr} {vdd})
Va3 A3 0 pwl(0 0 5n 0 {5n+tr} {vdd} 7n {vdd} {7n+tr} 0 9n 0 {9n+tr} {vdd})
Va4 A4 0 pwl(0 0 5n 0 {5n+tr} {vdd} 7n {vdd} {7n+tr} 0 9n 0 {9n+tr} {vdd})
Va5 A5 0 pwl(0 0 5n 0 {5n+tr} {vdd} 7n {vdd} {7n+tr} 0 9n 0 {9n+tr} {vdd})
Va6 A6 0 pwl(0 0 5n 0 {5n+tr} {vdd} 7n {vdd} {7n+tr} 0 9n 0 {9n+tr} {vdd})
Va7 A7 0 0
.control
set num_threads=1
tran 1p 11n
let h = v(vpwr)[0] / 2
meas tran single_rise_s trig v(A0) val=$&h fall=1 targ v(Y) val=$&h td=1n rise=1
meas tran single_fall_s trig v(A0) val=$&h rise=1 targ v(Y) val=$&h td=3n fall=1
meas tran deep_rise_s trig v(A1) val=$&h fall=1 targ v(Y) val=$&h td=7n rise=1
meas tran deep_fall_s trig v(A1) val=$&h rise=1 td=8n targ v(Y) val=$&h td=9n fall=1
meas tran vf2 find v(xdut.f) at=0.95n
meas tran vf7 find v(xdut.f) at=6.95n
let single_rise = single_rise_s * 1e12
let single_fall = single_fall_s * 1e12
let deep_rise = deep_rise_s * 1e12
let deep_fall = deep_fall_s * 1e12
let rise_ratio = deep_rise_s / single_rise_s
let vf2_mv = vf2 * 1e3
let vf7_mv = vf7 * 1e3
echo "single_rise = $&single_rise"
echo "single_fall = $&single_fall"
echo "deep_rise = $&deep_rise"
echo "deep_fall = $&deep_fall"
echo "rise_ratio = $&rise_ratio"
echo "vf2_mv = $&vf2_mv"
echo "vf7_mv = $&vf7_mv"
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(A0) v(A1) v(xdut.f) v(Y)
.endc
.end
