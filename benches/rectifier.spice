okatune rectifier, four stages through the link with vdda ramped under the carrier, -10 dbm into 40 kohm
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/rectifier.spice
.include link.spice

* source level and tuning capacitor are refined by .control between runs
.param amp = 0.6
.param c_tune = 11.15p
.param t_step = 0.1u

* 50 ohm source into the primary match, carrier step at 0.1 us
vs sig 0 dc 0 sin(0 {amp} {f0} {t_step})
rs sig src {r_source}
xlink src rfp rfn link

* ideal tuning capacitor, 11.75 pf less the rectifier input
ctune rfp rfn {c_tune}

* probes at the rectifier inputs
vpp rfp rectp 0
vpn rfn rectn 0

* housekeeping rail rises under the carrier like the start-up rectifier's, to the reset's release
.param v_release = 0.8
vramp ramp 0 dc {v_release} pwl(0 0 0.2u 0 1.2u {v_release})
rdda ramp vdda 3k

xdut rectp rectn vrect vdda 0 rectifier
cstore vrect 0 10p
rload vrect 0 40k

.tran 20p 3.2u 0 20p

.control
save v(rectp) v(rectn) v(vrect) i(vpp) i(vpn) i(vramp)
let target = 100u
let level = 0.6
let ctank = 11.75p
let cin = 0.6p
let omega = 2*3.141592653589793*990e6
let t_from = 2.9u
let t_to = 3.2u
let window = t_to - t_from
let runs = 0
let done = 0
let ok = 1
let started = 1
let idda_off_na = 0

* vdda current without carrier
op
let idda_off_na = -1e9*i(vramp)
destroy all

* levelling loop, each run a cold start
while (runs lt 5) & (done = 0)
  alterparam amp = $&level
  let ct = ctank - cin
  alterparam c_tune = $&ct
  reset
  run
  let runs = runs + 1
  let pin_t = v(rectp)*i(vpp) + v(rectn)*i(vpn)
  let pin = 0
  meas tran pin avg pin_t from=$&t_from to=$&t_to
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
  meas tran vc integ vc_t from=$&t_from to=$&t_to
  meas tran vsn integ vs_t from=$&t_from to=$&t_to
  meas tran icn integ ic_t from=$&t_from to=$&t_to
  meas tran isn integ is_t from=$&t_from to=$&t_to
  if (pin gt 0) & (vc*vc + vsn*vsn gt 0)
    let vr = 2*vc/window
    let vi = -2*vsn/window
    let ir = 2*icn/window
    let ii = -2*isn/window
    let vmag2 = vr*vr + vi*vi
    let g = (ir*vr + ii*vi)/vmag2
    let b = (ii*vr - ir*vi)/vmag2
    let cin = b/omega
    let ratio = target/pin
    if (ratio gt 0.97) & (ratio lt 1.03)
      let done = 1
    else
      * a stage that has not started draws little, so limit each step
      if ratio gt 2
        let ratio = 2
      end
      let level = level*sqrt(ratio)
      if runs lt 5
        destroy all
      end
    end
  else
    echo "input power or phase measure failed"
    let done = 2
    let ok = 0
  end
end
if done = 0
  echo "no level within 3% of -10 dbm after $&runs runs"
  let ok = 0
end

let eta_pct = 0
let rin_ohm = 1e6
let p = 1e6
let vrect_v = 0
let t_start_us = 100
let pin_uw = 0
let idda_on_na = 0
if ok = 1
  let pout_t = v(vrect)*v(vrect)/40k
  let pout = 0
  let vrect_v = 0
  meas tran pout avg pout_t from=$&t_from to=$&t_to
  meas tran vrect_v avg v(vrect) from=$&t_from to=$&t_to
  let idda = 0
  meas tran idda avg i(vramp) from=$&t_from to=$&t_to
  let idda_on_na = -1e9*idda
  let v90 = 0.9*vrect_v
  let t90 = 10
  meas tran t90 when v(vrect)=$&v90 rise=1
  let vrect_late = 0
  meas tran vrect_late avg v(vrect) from=2.6u to=2.9u
  * a rail still rising at the end has not settled, so its start time is not known
  if (t90 gt 3.1u) | (vrect_late lt 0.97*vrect_v)
    echo "vrect did not settle by the end of the run"
    let started = 0
  end
  if vrect_v lt 0.3
    echo "the rectifier did not start"
    let started = 0
  end
  if started = 1
    let eta_pct = 100*pout/pin
    let rin_ohm = 1/g
    let p = rin_ohm/287
    let t_start_us = 1e6*(t90 - 0.1u)
  end
  let pin_uw = 1e6*pin
  let cin_pf = 1e12*cin
  let vd_v = sqrt(vmag2)
  echo "cin_pf = $&cin_pf"
  echo "vd_v = $&vd_v"
  echo "source_amp_v = $&level"
  echo "runs = $&runs"
end
echo "eta_pct = $&eta_pct"
echo "rin_ohm = $&rin_ohm"
echo "p = $&p"
echo "vrect_v = $&vrect_v"
echo "t_start_us = $&t_start_us"
echo "pin_uw = $&pin_uw"
echo "idda_off_na = $&idda_off_na"
echo "idda_on_na = $&idda_on_na"

* nominal source, +2 dbm available, tuned with the input capacitance found above
let vrect_nominal_v = 0
if ok = 1
  destroy all
  let v_nominal = sqrt(8*50*1e-3*10^0.2)
  alterparam amp = $&v_nominal
  let ct = ctank - cin
  alterparam c_tune = $&ct
  reset
  run
  let vrect_nominal_v = 0
  meas tran vrect_nominal_v avg v(vrect) from=$&t_from to=$&t_to
  if vrect_nominal_v lt 0.3
    echo "the rectifier did not start at the nominal source"
  end
else
  echo "nominal source not run"
end
echo "vrect_nominal_v = $&vrect_nominal_v"
.endc
.end
