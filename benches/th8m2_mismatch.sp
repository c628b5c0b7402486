vardo12_th8m2_1 decision under local mismatch: DC at the deciding vectors (issue 6, case 1)
* Drives: extracted vardo12_th8m2_1 at DC; inputs from ideal sources at 0 V or {vdd}; Y unloaded.
*   Vectors: each of the 8 one-hot words (1 one: Y must be at least 0.9 VDD) and each of the
*   28 two-hot words (2 ones: Y at most 0.1 VDD). One run is one mismatch sample.
* Measures, in mV: V(F) and Y for A0 alone (vf1_a0, y1_a0) and for A0, A1 (vf2_a01, y2_a01);
*   over the 8 one-hot words the least V(F) and Y (vf1_min, y1_min); over the 28 two-hot words
*   the largest V(F) and Y (vf2_max, y2_max); fails: the count of the 36 words whose Y misses
*   its band. vth_f: V(F) at which Y crosses VDD/2 while all eight inputs are swept together
*   0 to {vdd} (the threshold that reads F; F spans VDD to below 0.1 V);
*   margin1 = vf1_min - vth_f; margin2 = vth_f - vf2_max.
* Limit: fails = 0 in every mismatch sample (row th8m2_decision_mm of signoff/core.toml, 100
*   samples at tt_025C_1v80 and ss_100C_1v60; the project's own row, from issue 6, case 1).
Xdut A0 A1 A2 A3 A4 A5 A6 A7 0 0 vpwr vpwr Y vardo12_th8m2_1
Vdd vpwr 0 {vdd}
Vd0 A0 0 0
Vd1 n1 0 0
Vd2 n2 0 0
Vd3 n3 0 0
Vd4 n4 0 0
Vd5 n5 0 0
Vd6 n6 0 0
Vd7 n7 0 0
* Ek adds gain x V(A0) to Ak: gain 0 for the vectors, 1 for the threshold sweep
E1 A1 n1 A0 0 0
E2 A2 n2 A0 0 0
E3 A3 n3 A0 0 0
E4 A4 n4 A0 0 0
E5 A5 n5 A0 0 0
E6 A6 n6 A0 0 0
E7 A7 n7 A0 0 0
.control
set num_threads=1
* Loop state lives in the const plot; each op plot is read into strings and destroyed.
op
set vds = "$&v(vpwr)"
destroy all
setplot const
let vd = $vds
let vf1_min = 10
let y1_min = 10
let vf2_max = -10
let y2_max = -10
let fails = 0
let nvec = 0
let i = 0
while i < 8
  let j = i
  while j < 8
    let k = 0
    while k < 8
      alter vd$&k dc = 0
      let k = k + 1
    end
    alter vd$&i dc = $&vd
    alter vd$&j dc = $&vd
    op
    set vfs = "$&v(xdut.f)"
    set ys = "$&v(y)"
    destroy all
    setplot const
    let vf = $vfs
    let yv = $ys
    let nvec = nvec + 1
    if i eq j
      * one one: Y must be at least 0.9 VDD
      if vf lt vf1_min
        let vf1_min = vf
      end
      if yv lt y1_min
        let y1_min = yv
      end
      if yv lt 0.9 * vd
        let fails = fails + 1
      end
      if i eq 0
        let vf1_a0 = vf
        let y1_a0 = yv
      end
    else
      * two ones: Y must be at most 0.1 VDD
      if vf gt vf2_max
        let vf2_max = vf
      end
      if yv gt y2_max
        let y2_max = yv
      end
      if yv gt 0.1 * vd
        let fails = fails + 1
      end
      if i eq 0
        if j eq 1
          let vf2_a01 = vf
          let y2_a01 = yv
        end
      end
    end
    let j = j + 1
  end
  let i = i + 1
end
* the threshold that reads F: all eight inputs swept together from A0's source
let k = 0
while k < 8
  alter vd$&k dc = 0
  let k = k + 1
end
let k = 1
while k < 8
  alter e$&k gain = 1
  let k = k + 1
end
dc vd0 0 $&vd 1m
let hh = vd / 2
meas dc vthf find v(xdut.f) when v(y)=$&hh
set vths = "$&vthf"
destroy all
setplot const
let vth_f = $vths
let vth_f_mv = vth_f * 1e3
let margin1_mv = (vf1_min - vth_f) * 1e3
let margin2_mv = (vth_f - vf2_max) * 1e3
let vf1_a0_mv = vf1_a0 * 1e3
let y1_a0_mv = y1_a0 * 1e3
let vf2_a01_mv = vf2_a01 * 1e3
let y2_a01_mv = y2_a01 * 1e3
let vf1_min_mv = vf1_min * 1e3
let y1_min_mv = y1_min * 1e3
let vf2_max_mv = vf2_max * 1e3
let y2_max_mv = y2_max * 1e3
echo "vectors = $&nvec"
echo "vf1_a0 = $&vf1_a0_mv"
echo "y1_a0 = $&y1_a0_mv"
echo "vf2_a01 = $&vf2_a01_mv"
echo "y2_a01 = $&y2_a01_mv"
echo "vf1_min = $&vf1_min_mv"
echo "y1_min = $&y1_min_mv"
echo "vf2_max = $&vf2_max_mv"
echo "y2_max = $&y2_max_mv"
echo "fails = $&fails"
echo "vth_f = $&vth_f_mv"
echo "margin1 = $&margin1_mv"
echo "margin2 = $&margin2_mv"
.endc
.end
