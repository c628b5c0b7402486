vardo12_bias_1: VBP, replica error, static current, start-up, settling after a step, and the kick of the checker's cells on VBP
.param cvbp=10f tramp=1n vstep=0 tword=1 tedge=100p ktol=9m dconly=0
Vdd vpwr 0 dc {vdd} pwl(0 0 {tramp} {vdd})
* Vbias carries the bias cell's own current, apart from the cells' loads
Vbias vpwr vpwrb 0
Xbias 0 0 vpwrb vpwrb vbp vardo12_bias_1

* LOADS ON VBP
* The checker's M_1, A1 and A2 bring their own load gates. cvbp is VBP's routing, which their
* netlists leave out.
Xm1 a0 a1 a2 a3 a4 a5 a6 a7 vbp 0 0 vpwr vpwr o1q vardo12_th8m5_1
Xa1 a0 a1 a2 a3 a4 a5 a6 a7 clkn o0 o1 vbp 0 0 vpwr vpwr z1 vardo12_agg8_1
Xa2 a0 a1 a2 a3 a4 a5 a6 a7 clk o0 o1 vbp 0 0 vpwr vpwr z2 vardo12_agg8_1
Cvbp vbp 0 {cvbp}

* STEP
* The charge of a vstep through 20 fF, put into VBP over 1 ns at 0.5 us, tests the loop's recovery
* apart from the cells. A current leaves no capacitor on VBP to soften the cells' kick.
Istep 0 vbp pwl(0 0 0.5u 0 {0.5u+1p} {vstep*20f/1n} 0.501u {vstep*20f/1n} {0.501u+1p} 0)

* WORDS
* From tword, 0.5 us apart: word 0 to 7 ones with clk falling (M_1 and A1 fall), back to 0 with
* clk rising, clk falling alone, then 0 to 7 ones with clk rising (M_1 and A2 fall). O0 and O1
* follow the word at once. tword stays far out in the DC and start-up runs.
Vw0 a0 0 pwl(0 0 {tword} 0 {tword+tedge} {vdd} {tword+0.5u} {vdd} {tword+0.5u+tedge} 0 {tword+1.5u} 0 {tword+1.5u+tedge} {vdd})
Ew1 a1 0 a0 0 1
Ew2 a2 0 a0 0 1
Ew3 a3 0 a0 0 1
Ew4 a4 0 a0 0 1
Ew5 a5 0 a0 0 1
Ew6 a6 0 a0 0 1
Va7 a7 0 0
Bo0 o0 0 v = {vdd} - v(a0)
Eo1 o1 0 o0 0 1
Vclk clk 0 pwl(0 {vdd} {tword} {vdd} {tword+tedge} 0 {tword+0.5u} 0 {tword+0.5u+tedge} {vdd} {tword+1u} {vdd} {tword+1u+tedge} 0 {tword+1.5u} 0 {tword+1.5u+tedge} {vdd})
Bclkn clkn 0 v = {vdd} - v(clk)
* The control block reads tedge and ktol from these. ktol is the VBP shift that uses up the
* window margin of vardo12_agg8_1.
Vedge edge 0 {tedge}
Vband band 0 {ktol}
* dconly = 1 stops after the DC figures, for the mismatch row, whose 30 samples need VBP alone.
Vdconly dconly 0 {dconly}

.control
set num_threads=1
* Loop state lives in the const plot, as in benches/th8m2_mismatch.sp.
op
let e = v(xbias.fr) - v(xbias.vm)
let i = i(vbias)
set vbps = "$&v(vbp)"
set vds = "$&v(vpwr)"
set errs = "$&e"
set ibs = "$&i"
set dcos = "$&v(dconly)"
destroy all
setplot const
let vbp0 = $vbps
let vd = $vds
let err = $errs * 1000
let ib = $ibs * 1e6
echo "vbp_v = $&vbp0"
echo "replica_error_mv = $&err"
echo "ivdd_ua = $&ib"
let dco = $dcos
if dco lt 0.5

* START-UP
* One startup_ns a ramp: from its end until VBP stays within 5 mV, 0 if settled by then.
foreach ramp 1e-9 1e-7 1e-5
  alterparam tramp = $ramp
  reset
  tran 1n 12u
  let dev = abs(v(vbp) - const.vbp0)
  meas tran tlast when dev=0.005 cross=last
  set tls = "$&tlast"
  destroy all
  setplot const
  let ts = ($tls - $ramp) * 1e9
  if ts lt 0
    let ts = 0
  end
  echo "startup_ns = $&ts"
end

* STEP AND KICK
* Each event has 0.5 us to itself. kick_mv is VBP's largest excursion once the inputs hold the new
* word, kick_settle_ns the time from the event's start to the last sample outside ktol (0 when
* VBP never leaves it). Both come once for clk low, then once for clk high.
alterparam tramp = 1e-9
alterparam vstep = $&const.vd
alterparam tword = 1e-6
reset
tran 0.05n 3u
let dev = abs(v(vbp) - const.vbp0)
let inside = (time ge 0.501e-6) * (time lt 1e-6)
let step_mv = vecmax(dev * inside) * 1000
let settle = vecmax(time * (dev gt 0.005) * inside) * 1e9 - 501
if settle lt 0
  let settle = 0
end
echo "step_mv = $&step_mv"
echo "settle_ns = $&settle"
let held = time - edge[0]
foreach start 1e-6 2.5e-6
  let kick_mv = vecmax(dev * (held ge $start) * (time lt $start + 0.5e-6)) * 1000
  let kick_settle = vecmax(time * (dev gt band[0]) * (time ge $start) * (time lt $start + 0.5e-6)) * 1e9 - $start * 1e9
  if kick_settle lt 0
    let kick_settle = 0
  end
  echo "kick_mv = $&kick_mv"
  echo "kick_settle_ns = $&kick_settle"
end
* kick_rise_mv: the same after the word back to 0, whose rising F nodes lift VBP
let kick_rise_mv = vecmax(dev * (held ge 1.5e-6) * (time lt 2e-6)) * 1000
echo "kick_rise_mv = $&kick_rise_mv"
end
.endc
.end
