vardo12_tfrtp_1 CLK energy, second simulation: the supply charge of a falling CLK that leaves Q high
* Drives: vardo12_tfrtp_1 (extracted), with RESET_B released at 1 ns and CLK rising at 3 ns to
*   toggle Q high. CLK falls at 10 ns by a straight ramp of 0.2667 ns from 0 to 100% (0.16 ns
*   from 20% to 80%), and Q carries 0.5 fF, the first load of the Liberty's grid.
* Unlike vardo char, which takes the charge over one period of its CLK to Q run, this deck
*   integrates over 10 ns from the start of the ramp and takes off the leakage that it measures
*   over the last 20 ns, with CLK low and Q high.
* Measures: clk_fall_fj, the energy of the edge in fJ; q_end, Q at the end (V).
* Limit: context, no limit (signoff/char_study.toml). doc/char.md compares it with the CLK pin's
*   fall_power of the Liberty at 0.16 ns.
.param tr=0.26667n
Xdut clk rst 0 0 vpwr vpwr q vardo12_tfrtp_1
Vdd vpwr 0 {vdd}
Cl q 0 0.5f
Rclk clks clk 1
Rrst rsts rst 1
Vclk clks 0 pwl(0 0 3n 0 {3n+tr} {vdd} 10n {vdd} {10n+tr} 0)
Vrst rsts 0 pwl(0 0 1n 0 {1n+tr} {vdd})
.control
set num_threads=1
tran 5p 60n
let vd = v(vpwr)[0]
meas tran qf integ i(vdd) from=10n to=20n
meas tran il avg i(vdd) from=40n to=60n
meas tran q_end find v(q) at=59.9n
let clk_fall_fj = (-qf + il * 10n) * vd * 1e15
print clk_fall_fj q_end
.endc
.end
