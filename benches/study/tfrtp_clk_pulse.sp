vardo12_tfrtp_1 CLK pulse widths, second simulation: the least pulses on which a running divider toggles
* Drives: vardo12_tfrtp_1 (extracted), RESET_B released at 1 ns, then six CLK rises from 2 ns with
*   straight ramps of 0.16 ns from 20% to 80%. Q carries 5 fF. Either the high phase is the
*   pulse and the low phase 3 ns, or the low phase is the pulse and the high phase 3 ns, so Q
*   enters the pulses high and low in turn.
* Unlike vardo char, which bisects one pulse from one Q state in each run, this deck bisects the
*   pulse of a running clock: a width works when Q is within 10% of the rail it must take 2.5 ns
*   after each of the six rises. Each bisection takes 12 steps from 1.2 ns (must work) and from
*   the ramp time plus 1 ps (must fail).
* Measures: high_ps and low_ps, the least working widths at 50% (the working end of the last
*   bracket); high_bracket and low_bracket, 1 when both ends held.
* Limit: context, no limit (signoff/char_study.toml). doc/char.md compares them with the CLK
*   min_pulse_width of the Liberty at 0.16 ns.
.param tc=0.26667n th=3n tl=3n
Xdut clk rst 0 0 vpwr vpwr q vardo12_tfrtp_1
Vdd vpwr 0 {vdd}
Cl q 0 5f
Rclk clks clk 1
Rrst rsts rst 1
Vrst rsts 0 pwl(0 0 1n 0 1.0833n {vdd})
Vclk clks 0 pwl(0 0
+ {2n-tc/2} 0 {2n+tc/2} {vdd} {2n+th-tc/2} {vdd} {2n+th+tc/2} 0
+ {2n+1*(th+tl)-tc/2} 0 {2n+1*(th+tl)+tc/2} {vdd} {2n+1*(th+tl)+th-tc/2} {vdd} {2n+1*(th+tl)+th+tc/2} 0
+ {2n+2*(th+tl)-tc/2} 0 {2n+2*(th+tl)+tc/2} {vdd} {2n+2*(th+tl)+th-tc/2} {vdd} {2n+2*(th+tl)+th+tc/2} 0
+ {2n+3*(th+tl)-tc/2} 0 {2n+3*(th+tl)+tc/2} {vdd} {2n+3*(th+tl)+th-tc/2} {vdd} {2n+3*(th+tl)+th+tc/2} 0
+ {2n+4*(th+tl)-tc/2} 0 {2n+4*(th+tl)+tc/2} {vdd} {2n+4*(th+tl)+th-tc/2} {vdd} {2n+4*(th+tl)+th+tc/2} 0
+ {2n+5*(th+tl)-tc/2} 0 {2n+5*(th+tl)+tc/2} {vdd} {2n+5*(th+tl)+th-tc/2} {vdd} {2n+5*(th+tl)+th+tc/2} 0)
.control
set num_threads=1
let tc = 0.26667e-9
let mode = 0
while mode lt 2
  let a = 1.2e-9
  let b = tc + 1e-12
  let n = -2
  while n lt 12
    if n eq -2
      let c = a
    else
      if n eq -1
        let c = b
      else
        let c = (a + b) / 2
      end
    end
    if mode eq 0
      alterparam th = $&c
      alterparam tl = 3e-9
      let period = c + 3e-9
    else
      alterparam th = 3e-9
      alterparam tl = $&c
      let period = c + 3e-9
    end
    reset
    tran 5p 30n
    set pl = $curplot
    setplot const
    let vd = {$pl}.v(vpwr)[0]
    let ok = 1
    let k = 0
    while k lt 6
      let tk = 2e-9 + k * period + 2.5e-9
      setplot $pl
      meas tran q_after_rise find v(q) at=$&tk
      setplot const
      let q_after_rise = {$pl}.q_after_rise
      let odd = k - 2 * floor(k / 2)
      let ok = ok * ((odd eq 0) * (q_after_rise ge 0.9 * vd) + (odd eq 1) * (q_after_rise le 0.1 * vd))
      let k = k + 1
    end
    destroy $pl
    if n eq -2
      let works_long = ok
    else
      if n eq -1
        let fails_short = 1 - ok
      else
        if ok
          let a = c
        else
          let b = c
        end
      end
    end
    let n = n + 1
  end
  if mode eq 0
    let high_ps = a * 1e12
    let high_bracket = works_long * fails_short
  else
    let low_ps = a * 1e12
    let low_bracket = works_long * fails_short
  end
  let mode = mode + 1
end
print high_ps high_bracket low_ps low_bracket
.endc
.end
