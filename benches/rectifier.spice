okatune rectifier, four stages through the link at -10 dbm into 40 kohm
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/rectifier.spice
.include link.spice

* source level and tuning capacitor are refined by .control between runs
.param amp = 0.9
.param c_tune = 11.15p

* 50 ohm source into the primary match
vs sig 0 dc 0 sin(0 {amp} {f0})
rs sig src {r_source}
xlink src rfp rfn link

* ideal tuning capacitor, 11.75 pf less the rectifier input
ctune rfp rfn {c_tune}

* probes at the rectifier inputs
vpp rfp rectp 0
vpn rfn rectn 0

* housekeeping rail, up before the carrier
vdda vdda 0 1.0

xdut rectp rectn vrect vdda 0 rectifier
cstore vrect 0 10p
rload vrect 0 40k

.tran 20p 2.6u 0 20p

.control
save v(rectp) v(rectn) v(vrect) i(vpp) i(vpn)
let target = 100u
let level = 0.9
let ctank = 11.75p
let cin = 0.6p
let omega = 2*3.141592653589793*990e6
let window = 0.3u
let runs = 0
let done = 0
let ok = 1
while (runs < 4) & (done = 0)
  alterparam amp = $&level
  let ct = ctank - cin
  alterparam c_tune = $&ct
  reset
  run
  let runs = runs + 1
  let pin_t = v(rectp)*i(vpp) + v(rectn)*i(vpn)
  let pin = 0
  meas tran pin avg pin_t from=2.3u to=2.6u
  let vd = v(rectp) - v(rectn)
  let id = (i(vpp) - i(vpn))/2
  let vc_t = vd*cos(omega*time)
  let vs_t = vd*sin(omega*time)
  let ic_t = id*cos(omega*time)
  let is_t = id*sin(omega*time)
  let vc = 0
  let vsn = 0
  let icn = 0
  let isn = 0
  meas tran vc integ vc_t from=2.3u to=2.6u
  meas tran vsn integ vs_t from=2.3u to=2.6u
  meas tran icn integ ic_t from=2.3u to=2.6u
  meas tran isn integ is_t from=2.3u to=2.6u
  if (pin > 0) & (vc*vc + vsn*vsn > 0)
    let vr = 2*vc/window
    let vi = -2*vsn/window
    let ir = 2*icn/window
    let ii = -2*isn/window
    let vmag2 = vr*vr + vi*vi
    let g = (ir*vr + ii*vi)/vmag2
    let b = (ii*vr - ir*vi)/vmag2
    let cin = b/omega
    let ratio = target/pin
    if (ratio > 0.97) & (ratio < 1.03)
      let done = 1
    else
      let level = level*sqrt(ratio)
      if runs < 4
        destroy all
      end
    end
  else
    echo "input power or phase measure failed"
    let done = 2
    let ok = 0
  end
end

if ok = 1
  let pout_t = v(vrect)*v(vrect)/40k
  let pout = 0
  let vrect_v = 0
  meas tran pout avg pout_t from=2.3u to=2.6u
  meas tran vrect_v avg v(vrect) from=2.3u to=2.6u
  let v90 = 0.9*vrect_v
  let t90 = 0
  meas tran t90 when v(vrect)=$&v90 rise=1
  let eta_pct = 100*pout/pin
  let rin_ohm = 1/g
  let cin_pf = 1e12*cin
  let vd_v = sqrt(vmag2)
  let t_start_us = 1e6*t90
  let pin_uw = 1e6*pin
  let amp_v = level
  echo "eta_pct = $&eta_pct"
  echo "rin_ohm = $&rin_ohm"
  echo "vrect_v = $&vrect_v"
  echo "cin_pf = $&cin_pf"
  echo "vd_v = $&vd_v"
  echo "t_start_us = $&t_start_us"
  echo "pin_uw = $&pin_uw"
  echo "source_amp_v = $&amp_v"
  echo "runs = $&runs"
end
.endc
.end
