Static supply current of the checker core over the code words in both clk phases
* M_0, M_1, the modules A1 (CLK_N = !clk) and A2 (CLK_N = clk) and the bias cells, each on its
* own supply, with O0 and O1 from M_0 and M_1. core_module is the aggregate cell in the form that
* static_core.sh writes into cells.spice; bias_switched feeds only the switched form's loads and
* counts in the core's current when the parameter switched is 1. Currents in uA.
.include header.spice
.include cells.spice
XM0 a0 a1 a2 a3 a4 a5 a6 a7 0 0 vdd_m0 vdd_m0 o0 vardo12_th8m2_1
XM1 a0 a1 a2 a3 a4 a5 a6 a7 vbp 0 0 vdd_m1 vdd_m1 o1 vardo12_th8m5_1
XA1 a0 a1 a2 a3 a4 a5 a6 a7 clk_n1 o0 o1 vbp vbps 0 vdd_a1 y1 core_module
XA2 a0 a1 a2 a3 a4 a5 a6 a7 clk_n2 o0 o1 vbp vbps 0 vdd_a2 y2 core_module
Xbias 0 0 vdd_bias vdd_bias vbp vardo12_bias_1
Xbs 0 0 vdd_bs vdd_bs vbps bias_switched
Vswitched switched 0 {switched}

* SUPPLIES
Vm0 vdd_m0 0 {vdd}
Vm1 vdd_m1 0 {vdd}
Va1 vdd_a1 0 {vdd}
Va2 vdd_a2 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vbs vdd_bs 0 {vdd}

* INPUTS
Vin0 a0 0 0
Vin1 a1 0 0
Vin2 a2 0 0
Vin3 a3 0 0
Vin4 a4 0 0
Vin5 a5 0 0
Vin6 a6 0 0
Vin7 a7 0 0
Vck1 clk_n1 0 0
Vck2 clk_n2 0 0

.control
set num_threads=1
op
set vds = "$&v(vdd_m0)"
set vbps = "$&v(vbp)"
set vbss = "$&v(vbps)"
set sws = "$&v(switched)"
destroy all
setplot const
let vd = $vds
let vbp = $vbps
let vbp_switched = $vbss
let with_switched = $sws

* CODE WORDS
* 1, 4 or 7 ones of 8, each in both clk phases. A state is a miss when O0 or O1 (output_misses),
* or Y of A1 or A2 (module_misses), lies more than 10% of VDD from the rail of the checker's function.
let place = 2^vector(8)
let states = 0
let core_sum = 0
let core_max = -1
let pair_sum = 0
let pair_max = -1
let m0_sum = 0
let m1_sum = 0
let bias_sum = 0
let switched_sum = 0
let phase_sum = vector(2) * 0
let weight_sum = vector(8) * 0
let weight_count = vector(8) * 0
let output_misses = 0
let module_misses = 0
let w = 0
while w < 256
  let bits = floor(w / place) - 2 * floor(w / (2 * place))
  let ones = mean(bits) * 8
  if ones eq 1 or ones eq 4 or ones eq 7
    let k = 0
    while k < 8
      let level = bits[k] * vd
      alter vin$&k dc = $&level
      let k = k + 1
    end
    let clk = 0
    while clk < 2
      let clk_n1 = (1 - clk) * vd
      let clk_n2 = clk * vd
      alter vck1 dc = $&clk_n1
      alter vck2 dc = $&clk_n2
      op
      set s0 = "$&i(vm0)"
      set s1 = "$&i(vm1)"
      set s2 = "$&i(va1)"
      set s3 = "$&i(va2)"
      set s4 = "$&i(vbias)"
      set s5 = "$&i(vbs)"
      set s6 = "$&v(o0)"
      set s7 = "$&v(o1)"
      set s8 = "$&v(y1)"
      set s9 = "$&v(y2)"
      destroy all
      setplot const
      let r = vector(6)
      let r[0] = -1e6 * ($s0)
      let r[1] = -1e6 * ($s1)
      let r[2] = -1e6 * ($s2)
      let r[3] = -1e6 * ($s3)
      let r[4] = -1e6 * ($s4)
      let r[5] = -1e6 * ($s5)
      let outs = vector(4)
      let outs[0] = $s6
      let outs[1] = $s7
      let outs[2] = $s8
      let outs[3] = $s9
      let states = states + 1

      * outputs against the checker's function
      let o0_want = ones lt 2
      let o1_want = ones lt 5
      let y1_want = (ones + 3 * o0_want + 3 * o1_want + 1 - clk) ge 8
      let y2_want = (ones + 3 * o0_want + 3 * o1_want + clk) ge 8
      compose wants values $&o0_want $&o1_want $&y1_want $&y2_want
      let miss = abs(outs / vd - wants) gt 0.1
      if miss[0] or miss[1]
        let output_misses = output_misses + 1
      end
      if miss[2] or miss[3]
        let module_misses = module_misses + 1
      end

      * currents
      let pair = r[2] + r[3]
      let core = r[0] + r[1] + pair + r[4] + with_switched * r[5]
      let core_sum = core_sum + core
      let pair_sum = pair_sum + pair
      let m0_sum = m0_sum + r[0]
      let m1_sum = m1_sum + r[1]
      let bias_sum = bias_sum + r[4]
      let switched_sum = switched_sum + r[5]
      let phase_sum[clk] = phase_sum[clk] + core
      let weight_sum[ones] = weight_sum[ones] + pair
      let weight_count[ones] = weight_count[ones] + 1
      if core gt core_max
        let core_max = core
      end
      if pair gt pair_max
        let pair_max = pair
      end
      let clk = clk + 1
    end
  end
  let w = w + 1
end

* FIGURES
let words = states / 2
let core_mean = core_sum / states
let pair_mean = pair_sum / states
let m0_mean = m0_sum / states
let m1_mean = m1_sum / states
let bias_mean = bias_sum / states
let switched_mean = switched_sum / states
let clk0_mean = phase_sum[0] / words
let clk1_mean = phase_sum[1] / words
let pair_w1 = weight_sum[1] / weight_count[1]
let pair_w4 = weight_sum[4] / weight_count[4]
let pair_w7 = weight_sum[7] / weight_count[7]
echo "words = $&words"
echo "vbp_v = $&vbp"
echo "vbp_switched_v = $&vbp_switched"
echo "core_mean_ua = $&core_mean"
echo "core_max_ua = $&core_max"
echo "clk0_core_mean_ua = $&clk0_mean"
echo "clk1_core_mean_ua = $&clk1_mean"
echo "modules_mean_ua = $&pair_mean"
echo "modules_max_ua = $&pair_max"
echo "modules_weight1_ua = $&pair_w1"
echo "modules_weight4_ua = $&pair_w4"
echo "modules_weight7_ua = $&pair_w7"
echo "m0_mean_ua = $&m0_mean"
echo "m1_mean_ua = $&m1_mean"
echo "bias_ua = $&bias_mean"
echo "bias_switched_ua = $&switched_mean"
echo "output_misses = $&output_misses"
echo "module_misses = $&module_misses"
.endc
.end
