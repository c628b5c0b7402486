vardo12_th8m5_1 deep-state derate: the rise of Y from 7 to 4 ones against every single-input rise arc
* Drives: extracted vardo12_th8m5_1 with its load on VBP from vardo12_bias_1, instantiated as in
*   the cell's fixture in signoff/core.toml, and {cvbp} from VBP to VGND (0 as in the fixture;
*   --at cvbp=100f stands for the load gates of a block's other cells); inputs switch by straight
*   ramps of {tr} from 0 to 100% (83.3 ps, 50 ps from 20 to 80%), all starting at 1 ns; Y carries
*   {cl} and nothing else. Each transition starts from the DC state of its first word.
* Transitions, each timed from the 50% of its lowest-numbered falling input to Y's 50%, in ps:
*   single   every single-input rise arc: Ai falls with four side inputs high (5 -> 4), 280
*   subset   7 -> 4 ones, three of the seven fall, every 7-ones word, 280
*   swap     7 -> 4 ones, the eighth input rises and four of the seven fall, every 7-ones word, 280
*   seven    7 -> 1 ones, every 7-ones word, either kind, context, 64
* Prints the largest delay of each group, rise_ratio = largest deep (subset or swap) / largest
*   single, the words of both, V(F) before them; derate, the largest over the deep
*   transitions of the delay over the slowest single-input arc of the slowest of its falling pins
*   (the delay static timing gives it), with its words; pin_single_min and _max, the least and
*   largest over the pins of each pin's slowest single-input arc; and edges_bad, the count of
*   transitions whose Y was not within 10% of its starting rail before the edge and of its final
*   rail at the end.
* Limit: context, no limit (signoff/char_study.toml).
.param tr=83.33p cl=5f tstop=5n cvbp=0
Xdut A0 A1 A2 A3 A4 A5 A6 A7 vbp 0 0 vpwr vpwr Y vardo12_th8m5_1
Xbias 0 0 vpwr vpwr vbp vardo12_bias_1
Vdd vpwr 0 {vdd}
Cl Y 0 {cl}
Cvbp vbp 0 {cvbp}
Vtr ntr 0 {tr}
Vtstop ntstop 0 {tstop}

* INPUTS
* Each input is a level source vdK in series with a step source vpK, both altered per transition.
Vd0 n0 0 0
Vd1 n1 0 0
Vd2 n2 0 0
Vd3 n3 0 0
Vd4 n4 0 0
Vd5 n5 0 0
Vd6 n6 0 0
Vd7 n7 0 0
Vp0 A0 n0 pulse(0 0 1n 83.33p 83.33p 20n 40n)
Vp1 A1 n1 pulse(0 0 1n 83.33p 83.33p 20n 40n)
Vp2 A2 n2 pulse(0 0 1n 83.33p 83.33p 20n 40n)
Vp3 A3 n3 pulse(0 0 1n 83.33p 83.33p 20n 40n)
Vp4 A4 n4 pulse(0 0 1n 83.33p 83.33p 20n 40n)
Vp5 A5 n5 pulse(0 0 1n 83.33p 83.33p 20n 40n)
Vp6 A6 n6 pulse(0 0 1n 83.33p 83.33p 20n 40n)
Vp7 A7 n7 pulse(0 0 1n 83.33p 83.33p 20n 40n)

.control
set num_threads=1
* Loop state lives in the const plot; each tran plot is read into strings and destroyed.
op
set vds = "$&v(vpwr)"
set trs = "$&v(ntr)"
set tstops = "$&v(ntstop)"
set vbps = "$&v(vbp)"
destroy all
setplot const
let vd = $vds
let tr = $trs
let tstop = $tstops
let vbp = $vbps
let h = vd / 2
let place = 2^vector(8)

* TRANSITION LIST
* Words as integers, bit k for input Ak; group 0 single, 1 subset, 2 swap, 3 seven.
let n = 904
let first = vector(n) * 0
let last = vector(n) * 0
let group = vector(n) * 0
let t = 0
let ws = 0
while ws < 256
  let bits0 = floor(ws / place) - 2 * floor(ws / (2 * place))
  let ones0 = mean(bits0) * 8
  if ones0 eq 5
    let i = 0
    while i < 8
      if bits0[i] eq 1
        let first[t] = ws
        let last[t] = ws - place[i]
        let group[t] = 0
        let t = t + 1
      end
      let i = i + 1
    end
  end
  if ones0 eq 7
    let we = 0
    while we < 256
      let bits1 = floor(we / place) - 2 * floor(we / (2 * place))
      let ones1 = mean(bits1) * 8
      let risen = mean(bits1 * (1 - bits0)) * 8
      if ones1 eq 4 or ones1 eq 1
        let first[t] = ws
        let last[t] = we
        let group[t] = 3
        if ones1 eq 4
          let group[t] = 1 + risen
        end
        let t = t + 1
      end
      let we = we + 1
    end
  end
  let ws = ws + 1
end
if t ne n
  echo "transition list holds $&t, not $&n"
  quit 1
end

* TRANSIENTS
* Two passes: the single-input arcs first, for the slowest arc of each pin, then the rest. Each
* multi-input transition is also set against the slowest arc of the slowest of its falling pins,
* which is the delay static timing gives it from the Liberty.
let worst = vector(4) * 0
let worst_first = vector(4) * 0 - 1
let worst_last = vector(4) * 0 - 1
let worst_vf = vector(4) * 0
let count = vector(4) * 0
let ratio = vector(4) * 0
let ratio_first = vector(4) * 0 - 1
let ratio_last = vector(4) * 0 - 1
let pin_worst = vector(8) * 0
let bad = 0
let pass = 0
while pass < 2
  let t = 0
  while t < n
    let chosen = (group[t] eq 0) eq (pass eq 0)
    if chosen
      let ws = first[t]
      let we = last[t]
      let bits0 = floor(ws / place) - 2 * floor(ws / (2 * place))
      let bits1 = floor(we / place) - 2 * floor(we / (2 * place))
      let trig = -1
      let den = 0
      let k = 7
      while k >= 0
        let lev = bits0[k] * vd
        let step = (bits1[k] - bits0[k]) * vd
        alter vd$&k dc = $&lev
        alter vp$&k pulse = [ 0 $&step 1n $&tr $&tr 20n 40n ]
        if bits0[k] eq 1 and bits1[k] eq 0
          let trig = k
          if pin_worst[k] gt den
            let den = pin_worst[k]
          end
        end
        let k = k - 1
      end
      tran 1p $&tstop
      meas tran dly trig v(a$&trig) val=$&h fall=1 targ v(y) val=$&h td=1n rise=1
      meas tran ybefore find v(y) at=0.99n
      meas tran yend find v(y) at=$&tstop
      meas tran vfbefore find v(xdut.f) at=0.99n
      set dlys = "$&dly"
      set ybs = "$&ybefore"
      set yes = "$&yend"
      set vfs = "$&vfbefore"
      destroy all
      setplot const
      let d = $dlys
      if $ybs gt 0.1 * vd or $yes lt 0.9 * vd
        let bad = bad + 1
      end
      let g = group[t]
      let count[g] = count[g] + 1
      if d gt worst[g]
        let worst[g] = d
        let worst_first[g] = ws
        let worst_last[g] = we
        let worst_vf[g] = $vfs
      end
      if pass eq 0
        if d gt pin_worst[trig]
          let pin_worst[trig] = d
        end
      else
        if d / den gt ratio[g]
          let ratio[g] = d / den
          let ratio_first[g] = ws
          let ratio_last[g] = we
        end
      end
    end
    let t = t + 1
  end
  let pass = pass + 1
end

* FIGURES
* Words print as integers, bit k for input Ak.
let dg = 1
if ratio[2] gt ratio[dg]
  let dg = 2
end
let derate = ratio[dg]
let derate_first = ratio_first[dg]
let derate_last = ratio_last[dg]
let pin_single_max = vecmax(pin_worst) * 1e12
let pin_single_min = vecmin(pin_worst) * 1e12
let single_rise_max = worst[0] * 1e12
let subset_rise_max = worst[1] * 1e12
let swap_rise_max = worst[2] * 1e12
let seven_rise_max = worst[3] * 1e12
let deep = 1
if worst[2] gt worst[1]
  let deep = 2
end
let deep_rise_max = worst[deep] * 1e12
let rise_ratio = worst[deep] / worst[0]
let single_first = worst_first[0]
let single_last = worst_last[0]
let deep_first = worst_first[deep]
let deep_last = worst_last[deep]
let vf_single_mv = worst_vf[0] * 1e3
let vf_deep_mv = worst_vf[deep] * 1e3
let vbp_mv = vbp * 1e3
let n_single = count[0]
let n_subset = count[1]
let n_swap = count[2]
let n_seven = count[3]
echo "vbp_mv = $&vbp_mv"
echo "n_single = $&n_single"
echo "n_subset = $&n_subset"
echo "n_swap = $&n_swap"
echo "n_seven = $&n_seven"
echo "single_rise_max = $&single_rise_max"
echo "subset_rise_max = $&subset_rise_max"
echo "swap_rise_max = $&swap_rise_max"
echo "seven_rise_max = $&seven_rise_max"
echo "deep_rise_max = $&deep_rise_max"
echo "rise_ratio = $&rise_ratio"
echo "single_first = $&single_first"
echo "single_last = $&single_last"
echo "deep_first = $&deep_first"
echo "deep_last = $&deep_last"
echo "vf_single_mv = $&vf_single_mv"
echo "vf_deep_mv = $&vf_deep_mv"
echo "derate = $&derate"
echo "derate_first = $&derate_first"
echo "derate_last = $&derate_last"
echo "pin_single_min = $&pin_single_min"
echo "pin_single_max = $&pin_single_max"
echo "edges_bad = $&bad"
.endc
.end
