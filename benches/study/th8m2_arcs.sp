vardo12_th8m2_1 single-input arcs: every pin with every side state (issue 6, case 2)
* Drives: extracted vardo12_th8m2_1; pin Ai switches by a straight ramp of 83.3 ps 0-100%
*   (50 ps 20-80) while side input Aj (j != i) is held at {vdd} and the other six at 0 V;
*   Y loaded with 5 fF and nothing else. 56 (i, j) pairs, each a rise arc (Ai falls, 2 -> 1 ones)
*   and a fall arc (Ai rises, 1 -> 2 ones): the arcs and side states that Liberty can name.
* Measures: delay from Ai's 50% to Y's 50%, in ps; prints the largest and least over the 56 pairs
*   for each edge, and the pin and side input of the largest rise.
* Limit: context, no limit.
Xdut A0 A1 A2 A3 A4 A5 A6 A7 0 0 vpwr vpwr Y vardo12_th8m2_1
Vdd vpwr 0 {vdd}
Cl Y 0 5f
* Each input: a level source vdK (altered between 0 and vdd) in series with a step source vpK.
Vd0 n0 0 0
Vd1 n1 0 0
Vd2 n2 0 0
Vd3 n3 0 0
Vd4 n4 0 0
Vd5 n5 0 0
Vd6 n6 0 0
Vd7 n7 0 0
Vp0 A0 n0 pulse(0 0 1n 83.33p 83.33p 5n 20n)
Vp1 A1 n1 pulse(0 0 1n 83.33p 83.33p 5n 20n)
Vp2 A2 n2 pulse(0 0 1n 83.33p 83.33p 5n 20n)
Vp3 A3 n3 pulse(0 0 1n 83.33p 83.33p 5n 20n)
Vp4 A4 n4 pulse(0 0 1n 83.33p 83.33p 5n 20n)
Vp5 A5 n5 pulse(0 0 1n 83.33p 83.33p 5n 20n)
Vp6 A6 n6 pulse(0 0 1n 83.33p 83.33p 5n 20n)
Vp7 A7 n7 pulse(0 0 1n 83.33p 83.33p 5n 20n)
.control
set num_threads=1
* Loop state lives in the const plot; each tran plot is read into strings and destroyed.
op
set vds = "$&v(vpwr)"
destroy all
setplot const
let vd = $vds
let h = vd / 2
let nvd = -vd
let rmax = 0
let rmin = 1
let fmax = 0
let fmin = 1
let rmax_pin = -1
let rmax_side = -1
let npairs = 0
let i = 0
while i < 8
  let j = 0
  while j < 8
    if i ne j
      let k = 0
      while k < 8
        alter vd$&k dc = 0
        alter vp$&k pulse = [ 0 0 1n 83.33p 83.33p 5n 20n ]
        let k = k + 1
      end
      * rise arc: Ai falls from vdd with Aj high
      alter vd$&i dc = $&vd
      alter vd$&j dc = $&vd
      alter vp$&i pulse = [ 0 $&nvd 1n 83.33p 83.33p 5n 20n ]
      tran 1p 2.5n
      meas tran dr trig v(a$&i) val=$&h fall=1 targ v(y) val=$&h td=1n rise=1
      set drs = "$&dr"
      destroy all
      setplot const
      * fall arc: Ai rises from 0 with Aj high
      alter vd$&i dc = 0
      alter vp$&i pulse = [ 0 $&vd 1n 83.33p 83.33p 5n 20n ]
      tran 1p 2.5n
      meas tran df trig v(a$&i) val=$&h rise=1 targ v(y) val=$&h td=1n fall=1
      set dfs = "$&df"
      destroy all
      setplot const
      let drv = $drs
      let dfv = $dfs
      if drv gt rmax
        let rmax = drv
        let rmax_pin = i
        let rmax_side = j
      end
      if drv lt rmin
        let rmin = drv
      end
      if dfv gt fmax
        let fmax = dfv
      end
      if dfv lt fmin
        let fmin = dfv
      end
      let npairs = npairs + 1
    end
    let j = j + 1
  end
  let i = i + 1
end
let arcs_rise_max = rmax * 1e12
let arcs_rise_min = rmin * 1e12
let arcs_fall_max = fmax * 1e12
let arcs_fall_min = fmin * 1e12
echo "arcs_pairs = $&npairs"
echo "arcs_rise_max = $&arcs_rise_max"
echo "arcs_rise_min = $&arcs_rise_min"
echo "arcs_rise_max_pin = $&rmax_pin"
echo "arcs_rise_max_side = $&rmax_side"
echo "arcs_fall_max = $&arcs_fall_max"
echo "arcs_fall_min = $&arcs_fall_min"
.endc
.end
