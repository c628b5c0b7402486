vardo12_agg8_1 deep-state derate: the fall of Y after 11, 13 and 14 units on against single-input fall arcs
* Drives: extracted vardo12_agg8_1 with its load on VBP from vardo12_bias_1, instantiated as in
*   the cell's fixture in signoff/core.toml, and {cvbp} from VBP to VGND (0 as in the fixture;
*   --at cvbp=100f stands for the load gates of a block's other cells); inputs switch by straight
*   ramps of {tr} from 0 to 100% (83.3 ps, 50 ps from 20 to 80%), all starting at 1 ns; Y carries
*   {cl} and nothing else. Each transition starts from the DC state of its first word.
* The slow edge of this cell is Y's fall: F rises against the 7 units left on, to settle just
*   above the reading inverter's threshold. Units on = A0+...+A7 + CLK_N + 3*O0 + 3*O1.
* Transitions, each timed from the 50% of its lowest-numbered falling input to Y's 50%, in ps:
*   single   single-input fall arcs, one input falling to leave 7 units on: 134 of the 1728,
*            every one with O0 and O1 high and two of each other side-state kind (below)
*   deep13   7 ones with CLK_N low and O0, O1 still high (13 units), then O0 and O1 fall
*            together: the word 1 -> 7 with CLK_N falling, O0 and O1 late by the delay of
*            M_0 and M_1; every 7-ones word, 8
*   deep14   the same with CLK_N still high (14 units), then CLK_N, O0 and O1 fall together, 8
*   word     the word changes within 1 or within 7 ones as CLK_N falls (8 to 7 units, the
*            new input rising as the old one falls), context, 16
*   deep11   4 ones with O0, O1 and CLK_N still high (11 units), then O0 and CLK_N fall
*            together: the word 1 -> 4 with O0 and CLK_N late; Ai to Ai+3 (mod 8), 8
* Prints the largest delay of each group, fall_ratio = largest deep (deep11, 13 or 14) / largest
*   single, the words of both, V(F) before them; derate, the largest over the deep
*   transitions of the delay over the slowest single-input arc of the slowest of its falling pins
*   (the delay static timing gives it), with its words; pin_single_min and _max, the least and
*   largest over the pins of each pin's slowest single-input arc; and edges_bad, the count of
*   transitions whose Y was not within 10% of its starting rail before the edge and of its final
*   rail at the end.
* Limit: context, no limit (signoff/char_study.toml).
.param tr=83.33p cl=5f tstop=3n cvbp=0
Xdut A0 A1 A2 A3 A4 A5 A6 A7 CLK_N O0 O1 vbp 0 0 vpwr vpwr Y vardo12_agg8_1
Xbias 0 0 vpwr vpwr vbp vardo12_bias_1
Vdd vpwr 0 {vdd}
Cl Y 0 {cl}
Cvbp vbp 0 {cvbp}
Vtr ntr 0 {tr}
Vtstop ntstop 0 {tstop}

* INPUTS
* Source k drives bit k of a word: A0 to A7, then CLK_N, O0 and O1. Each input is a level source
* vdK in series with a step source vpK, both altered per transition.
Vd0 n0 0 0
Vd1 n1 0 0
Vd2 n2 0 0
Vd3 n3 0 0
Vd4 n4 0 0
Vd5 n5 0 0
Vd6 n6 0 0
Vd7 n7 0 0
Vd8 n8 0 0
Vd9 n9 0 0
Vd10 n10 0 0
Vp0 A0 n0 pulse(0 0 1n 83.33p 83.33p 20n 40n)
Vp1 A1 n1 pulse(0 0 1n 83.33p 83.33p 20n 40n)
Vp2 A2 n2 pulse(0 0 1n 83.33p 83.33p 20n 40n)
Vp3 A3 n3 pulse(0 0 1n 83.33p 83.33p 20n 40n)
Vp4 A4 n4 pulse(0 0 1n 83.33p 83.33p 20n 40n)
Vp5 A5 n5 pulse(0 0 1n 83.33p 83.33p 20n 40n)
Vp6 A6 n6 pulse(0 0 1n 83.33p 83.33p 20n 40n)
Vp7 A7 n7 pulse(0 0 1n 83.33p 83.33p 20n 40n)
Vp8 CLK_N n8 pulse(0 0 1n 83.33p 83.33p 20n 40n)
Vp9 O0 n9 pulse(0 0 1n 83.33p 83.33p 20n 40n)
Vp10 O1 n10 pulse(0 0 1n 83.33p 83.33p 20n 40n)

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
let place = 2^vector(11)
let weight = vector(11) * 0 + 1
let weight[9] = 3
let weight[10] = 3

* TRANSITION LIST
* Words as integers, bit k for input k; group 0 single, 1 deep13, 2 deep14, 3 word, 4 deep11.
* The nine unit inputs A0 to A7 and CLK_N form a ring. Each unit input gets every side state with
* O0 and O1 high (one more unit on), and two each with O0 alone, O1 alone and neither high: the
* side units that follow it in the ring and those that precede it. O0 and O1 get two each with
* the other O high and with it low.
let n = 174
let first = vector(n) * 0
let last = vector(n) * 0
let group = vector(n) * 0
let t = 0
let sides = vector(3)
let sides[0] = place[9]
let sides[1] = place[10]
let sides[2] = 0
let units = vector(3) * 0 + 4
let units[2] = 7
let p = 0
while p < 9
  let q = 0
  while q < 9
    if q ne p
      let side = place[q] + place[9] + place[10]
      let first[t] = side + place[p]
      let last[t] = side
      let t = t + 1
    end
    let q = q + 1
  end
  let c = 0
  while c < 3
    let dir = -1
    while dir < 2
      let side = sides[c]
      let r = 1
      while r <= units[c]
        let u = p + dir * r + 9
        let u = u - 9 * floor(u / 9)
        let side = side + place[u]
        let r = r + 1
      end
      let first[t] = side + place[p]
      let last[t] = side
      let t = t + 1
      let dir = dir + 2
    end
    let c = c + 1
  end
  let p = p + 1
end
let p = 9
while p < 11
  let other = place[19 - p]
  let first[t] = place[p] + other + 15
  let last[t] = other + 15
  let t = t + 1
  let first[t] = place[p] + other + 480
  let last[t] = other + 480
  let t = t + 1
  let first[t] = place[p] + 127
  let last[t] = 127
  let t = t + 1
  let first[t] = place[p] + 508
  let last[t] = 508
  let t = t + 1
  let p = p + 1
end
let z = 0
while z < 8
  let seven = 255 - place[z]
  let first[t] = seven + place[9] + place[10]
  let last[t] = seven
  let group[t] = 1
  let t = t + 1
  let first[t] = seven + place[8] + place[9] + place[10]
  let last[t] = seven
  let group[t] = 2
  let t = t + 1
  let next = z + 1 - 8 * floor((z + 1) / 8)
  let first[t] = place[z] + place[8] + place[9] + place[10]
  let last[t] = place[next] + place[9] + place[10]
  let group[t] = 3
  let t = t + 1
  let first[t] = seven + place[8]
  let last[t] = 255 - place[next]
  let group[t] = 3
  let t = t + 1
  let four = 0
  let k = 0
  while k < 4
    let b = z + k - 8 * floor((z + k) / 8)
    let four = four + place[b]
    let k = k + 1
  end
  let first[t] = four + place[8] + place[9] + place[10]
  let last[t] = four + place[10]
  let group[t] = 4
  let t = t + 1
  let z = z + 1
end
if t ne n
  echo "transition list holds $&t, not $&n"
  quit 1
end

* TRANSIENTS
* Two passes: the single-input arcs first, for the slowest arc of each pin, then the rest. Each
* multi-input transition is also set against the slowest arc of the slowest of its falling pins,
* which is the delay static timing gives it from the Liberty.
let worst = vector(5) * 0
let worst_first = vector(5) * 0 - 1
let worst_last = vector(5) * 0 - 1
let worst_vf = vector(5) * 0
let count = vector(5) * 0
let ratio = vector(5) * 0
let ratio_first = vector(5) * 0 - 1
let ratio_last = vector(5) * 0 - 1
let pin_worst = vector(11) * 0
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
      let k = 10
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
      if trig lt 8
        set trignode = "a$&trig"
      end
      if trig eq 8
        set trignode = "clk_n"
      end
      if trig eq 9
        set trignode = "o0"
      end
      if trig eq 10
        set trignode = "o1"
      end
      tran 1p $&tstop
      meas tran dly trig v($trignode) val=$&h fall=1 targ v(y) val=$&h td=1n fall=1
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
      if $ybs lt 0.9 * vd or $yes gt 0.1 * vd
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
* Words print as integers, bit k for input k (A0 to A7, CLK_N, O0, O1).
let dg = 1
if ratio[2] gt ratio[dg]
  let dg = 2
end
if ratio[4] gt ratio[dg]
  let dg = 4
end
let derate = ratio[dg]
let derate_first = ratio_first[dg]
let derate_last = ratio_last[dg]
let pin_single_max = vecmax(pin_worst) * 1e12
let pin_single_min = vecmin(pin_worst) * 1e12
let single_fall_max = worst[0] * 1e12
let deep13_fall_max = worst[1] * 1e12
let deep14_fall_max = worst[2] * 1e12
let word_fall_max = worst[3] * 1e12
let deep11_fall_max = worst[4] * 1e12
let deep = 1
if worst[2] gt worst[deep]
  let deep = 2
end
if worst[4] gt worst[deep]
  let deep = 4
end
let deep_fall_max = worst[deep] * 1e12
let fall_ratio = worst[deep] / worst[0]
let single_first = worst_first[0]
let single_last = worst_last[0]
let deep_first = worst_first[deep]
let deep_last = worst_last[deep]
let vf_single_mv = worst_vf[0] * 1e3
let vf_deep_mv = worst_vf[deep] * 1e3
let vbp_mv = vbp * 1e3
let n_single = count[0]
let n_deep13 = count[1]
let n_deep14 = count[2]
let n_word = count[3]
let n_deep11 = count[4]
echo "vbp_mv = $&vbp_mv"
echo "n_single = $&n_single"
echo "n_deep13 = $&n_deep13"
echo "n_deep14 = $&n_deep14"
echo "n_word = $&n_word"
echo "n_deep11 = $&n_deep11"
echo "single_fall_max = $&single_fall_max"
echo "deep13_fall_max = $&deep13_fall_max"
echo "deep14_fall_max = $&deep14_fall_max"
echo "word_fall_max = $&word_fall_max"
echo "deep11_fall_max = $&deep11_fall_max"
echo "deep_fall_max = $&deep_fall_max"
echo "fall_ratio = $&fall_ratio"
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
