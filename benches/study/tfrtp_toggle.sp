vardo12_tfrtp_1 schematic through reset and ten CLK rises: Q after each rise and CLK-to-Q
* CLK has a period of 10 ns, rising at 5 ns + k x 10 ns with a 100 ps ramp. RESET_B is low up
* to 12 ns (rise 0 under reset), low again from 81 ns while Q is high, and released at 92 ns, so
* rise 8 is under reset too. Q carries 5 fF.
* Prints, for each rise k: q_v (Q 4 ns after CLK's 50%) and, where Q toggled, tcq_ps (CLK's 50%
* to Q's 50%); then the largest CLK-to-Q of each Q edge and RESET_B's fall to Q's 50% (trq_ps).
.include header.spice
.include cells.spice
Vdd vpwr 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
Vrst rst 0 pwl(0 0 12n 0 12.1n {vdd} 81n {vdd} 81.1n 0 92n 0 92.1n {vdd})
Xdut clk rst 0 0 vpwr vpwr q vardo12_tfrtp_1
Cl q 0 5f
.control
set num_threads=1
tran 1p 100n
let h = v(vpwr)[0] / 2
let lh_max = 0
let hl_max = 0
let prev = 0
let k = 0
while k < 10
  let t50 = 5e-9 + k * 10e-9
  let ts = t50 + 4e-9
  meas tran qk find v(q) at=$&ts
  echo "rise $&k q_v = $&qk"
  if k ne 0
    if k ne 8
      let td = t50 - 1e-9
      let kr = k + 1
      if prev lt h
        meas tran dk trig v(clk) val=$&h rise=$&kr targ v(q) val=$&h td=$&td rise=1
        let dps = dk * 1e12
        if dps gt lh_max
          let lh_max = dps
        end
      else
        meas tran dk trig v(clk) val=$&h rise=$&kr targ v(q) val=$&h td=$&td fall=1
        let dps = dk * 1e12
        if dps gt hl_max
          let hl_max = dps
        end
      end
      echo "rise $&k tcq_ps = $&dps"
    end
  end
  let prev = qk
  let k = k + 1
end
meas tran dr trig v(rst) val=$&h fall=1 targ v(q) val=$&h td=80n fall=1
let trq_ps = dr * 1e12
echo "tcq_lh_max_ps = $&lh_max"
echo "tcq_hl_max_ps = $&hl_max"
echo "trq_ps = $&trq_ps"
.endc
.end
