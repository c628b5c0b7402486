Static supply current of the ratioed cells over their deciding words
* Each cell and the bias cell draw from their own supply. Over a cell's deciding words (th8m2: 1
* and 2 ones; th8m5: 4 and 5 ones; agg8: weighted sum 7 or 8) the deck prints the largest, least
* and mean current in uA, the count of words and the word of the largest current.
* Rows th8m2_static, th8m5_static and agg8_static of signoff/core.toml.
Xth8m2 a0 a1 a2 a3 a4 a5 a6 a7 0 0 vdd_th8m2 vdd_th8m2 y_th8m2 vardo12_th8m2_1
Xth8m5 a0 a1 a2 a3 a4 a5 a6 a7 vbp 0 0 vdd_th8m5 vdd_th8m5 y_th8m5 vardo12_th8m5_1
Xagg8 a0 a1 a2 a3 a4 a5 a6 a7 clk_n o0 o1 vbp 0 0 vdd_agg8 vdd_agg8 y_agg8 vardo12_agg8_1
Xbias 0 0 vdd_bias vdd_bias vbp vardo12_bias_1

* SUPPLIES
Vth8m2 vdd_th8m2 0 {vdd}
Vth8m5 vdd_th8m5 0 {vdd}
Vagg8 vdd_agg8 0 {vdd}
Vbias vdd_bias 0 {vdd}

* INPUTS
* Source k drives bit k of the word: A0 to A7, then CLK_N, O0 and O1.
Vin0 a0 0 0
Vin1 a1 0 0
Vin2 a2 0 0
Vin3 a3 0 0
Vin4 a4 0 0
Vin5 a5 0 0
Vin6 a6 0 0
Vin7 a7 0 0
Vin8 clk_n 0 0
Vin9 o0 0 0
Vin10 o1 0 0

.control
set num_threads=1

* VBP with every input low
* The figures of the cells on VBP are left out when VBP lies within 50 mV of a rail, so that
* their rows fail: a bias stuck high would turn the loads off and read as a low current.
op
set vds = "$&v(vdd_bias)"
set vbps = "$&v(vbp)"
set ibs = "$&i(vbias)"
destroy all
setplot const
let vd = $vds
let vbp = $vbps
let ibias = -$ibs * 1e6
let vbp_ok = 1
if vbp lt 0.05 or vbp gt vd - 0.05
  let vbp_ok = 0
end

* WORDS
* One loop over every 11-bit word; a word is simulated if it decides one of the cells.
let weight = vector(11) * 0 + 1
let weight[9] = 3
let weight[10] = 3
let place = 2^vector(11)
let n2 = 0
let n5 = 0
let na = 0
let max2 = -1
let max5 = -1
let maxa = -1
let min2 = 1e9
let min5 = 1e9
let mina = 1e9
let sum2 = 0
let sum5 = 0
let suma = 0
let word2 = -1
let word5 = -1
let worda = -1
let w = 0
while w < 2048
  let bits = floor(w / place) - 2 * floor(w / (2 * place))
  let ones = mean(bits[0,7]) * 8
  let side = mean(bits[8,10]) * 3
  let total = mean(bits * weight) * 11
  let pick2 = side eq 0 and (ones eq 1 or ones eq 2)
  let pick5 = side eq 0 and (ones eq 4 or ones eq 5)
  let picka = total eq 7 or total eq 8
  if pick2 or pick5 or picka
    let k = 0
    while k < 11
      let level = bits[k] * vd
      alter vin$&k dc = $&level
      let k = k + 1
    end
    op
    set i2s = "$&i(vth8m2)"
    set i5s = "$&i(vth8m5)"
    set ias = "$&i(vagg8)"
    destroy all
    setplot const
    if pick2
      let i = -$i2s * 1e6
      let n2 = n2 + 1
      let sum2 = sum2 + i
      if i gt max2
        let max2 = i
        let word2 = w
      end
      if i lt min2
        let min2 = i
      end
    end
    if pick5
      let i = -$i5s * 1e6
      let n5 = n5 + 1
      let sum5 = sum5 + i
      if i gt max5
        let max5 = i
        let word5 = w
      end
      if i lt min5
        let min5 = i
      end
    end
    if picka
      let i = -$ias * 1e6
      let na = na + 1
      let suma = suma + i
      if i gt maxa
        let maxa = i
        let worda = w
      end
      if i lt mina
        let mina = i
      end
    end
  end
  let w = w + 1
end

* FIGURES
* max_word is the word of the largest current, bit k for input k as above.
let mean2 = sum2 / n2
let mean5 = sum5 / n5
let meana = suma / na
echo "vbp_v = $&vbp"
echo "bias_ua = $&ibias"
echo "th8m2_words = $&n2"
echo "th8m2_max_ua = $&max2"
echo "th8m2_min_ua = $&min2"
echo "th8m2_mean_ua = $&mean2"
echo "th8m2_max_word = $&word2"
if vbp_ok
  echo "th8m5_words = $&n5"
  echo "th8m5_max_ua = $&max5"
  echo "th8m5_min_ua = $&min5"
  echo "th8m5_mean_ua = $&mean5"
  echo "th8m5_max_word = $&word5"
  echo "agg8_words = $&na"
  echo "agg8_max_ua = $&maxa"
  echo "agg8_min_ua = $&mina"
  echo "agg8_mean_ua = $&meana"
  echo "agg8_max_word = $&worda"
else
  echo "VBP at a rail: no figures for the cells on VBP"
end
.endc
.end
