vardo12_bias_1: VBP, replica error, static current, start-up over supply ramps, settling after a kick on VBP
.param cvbp=50f tramp=1n kick=0
Vdd vpwr 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Xbias 0 0 vpwr vpwr vbp vardo12_bias_1
* cvbp stands for the gate capacitance of the block's loads
Cvbp vbp 0 {cvbp}
* A load cell's F swinging by vdd couples onto VBP through its loads' gate-drain overlap.
Vkick kick 0 pwl(0 0 1u 0 1.001u {kick})
Ckick kick vbp 20f
.control
set num_threads=1
* Loop state lives in the const plot, as in benches/th8m2_mismatch.sp.
op
let e = v(xbias.fr) - v(xbias.vm)
let i = -i(vdd)
set vbps = "$&v(vbp)"
set vds = "$&v(vpwr)"
set errs = "$&e"
set ibs = "$&i"
destroy all
setplot const
let vbp0 = $vbps
let vd = $vds
let err = $errs * 1000
let ib = $ibs * 1e6
echo "vbp_v = $&vbp0"
echo "replica_error_mv = $&err"
echo "ivdd_ua = $&ib"

* START-UP
* One startup_ns a ramp: from its end until VBP stays within 5 mV, 0 if settled by then.
foreach ramp 1e-9 1e-7 1e-5
  alterparam tramp = $ramp
  reset
  tran 0.1n 12u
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

* KICK
* kick_mv is the largest excursion, settle_ns the time back within 5 mV.
alterparam tramp = 1e-9
alterparam kick = $&const.vd
reset
tran 0.05n 3u
let dev = abs(v(vbp) - const.vbp0)
meas tran tlast when dev=0.005 cross=last
meas tran peak max dev from=1u to=3u
set tls = "$&tlast"
set pks = "$&peak"
destroy all
setplot const
let settle = ($tls - 1.001e-6) * 1e9
let kick_mv = $pks * 1000
echo "kick_mv = $&kick_mv"
echo "settle_ns = $&settle"
.endc
.end
