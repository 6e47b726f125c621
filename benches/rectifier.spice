okatune rectifier, four stages at -10 dbm into 40 kohm
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/rectifier.spice

* source amplitude is levelled to 100 uw by fixed-point iteration in .control, at most four runs
.param vsrc=1.0

* source and coil, tuning capacitor sized for about 1.5 pf of rectifier input
vs sp sn dc 0 sin(0 {vsrc} 990meg)
rfloat sn 0 1g
rsp sp tp 143.5
rsn sn tn 143.5
lcoil tp tn 2.2n
rcoil tp tn 287
ctune tp tn 10.25p
vpp tp rectp 0
vpn tn rectn 0

xdut rectp rectn vrect 0 rectifier
cstore vrect 0 10p
rload vrect 0 40k

* storage and stack rails precharged, a block measurement only
.ic v(vrect)=1.0 v(xdut.v1)=0.25 v(xdut.v2)=0.5 v(xdut.v3)=0.75 v(xdut.vtop)=1.3 v(xdut.vbot)=-0.3

.tran 20p 1.8u 0 20p

.control
save v(rectp) v(rectn) v(vrect) i(vpp) i(vpn)
let target = 100u
let amp = 1.0
let omega = 2*3.14159265*990e6
let period = 0.3u
let iter = 0
let done = 0
while (iter < 4) & (done = 0)
  alterparam vsrc = $&amp
  reset
  run
  let pin_t = v(rectp)*i(vpp) + v(rectn)*i(vpn)
  meas tran pin avg pin_t from=1.5u to=1.8u
  if pin > 0
    let ratio = target/pin
    if (ratio > 0.98) & (ratio < 1.02)
      let done = 1
    else
      let amp = amp*sqrt(ratio)
      destroy all
    end
  else
    echo "input power measure failed"
    let done = 2
  end
  let iter = iter + 1
end
let pout_t = v(vrect)*v(vrect)/40k
meas tran pout avg pout_t from=1.5u to=1.8u
meas tran vrect_avg avg v(vrect) from=1.5u to=1.8u
let vd = v(rectp)-v(rectn)
let id = (i(vpp)-i(vpn))/2
let vc_t = vd*cos(omega*time)
let vs_t = vd*sin(omega*time)
let ic_t = id*cos(omega*time)
let is_t = id*sin(omega*time)
meas tran vc integ vc_t from=1.5u to=1.8u
meas tran vsn integ vs_t from=1.5u to=1.8u
meas tran icn integ ic_t from=1.5u to=1.8u
meas tran isn integ is_t from=1.5u to=1.8u
let vr = 2*vc/period
let vi = -2*vsn/period
let ir = 2*icn/period
let ii = -2*isn/period
let vmag2 = vr*vr + vi*vi
let g = (ir*vr + ii*vi)/vmag2
let b = (ii*vr - ir*vi)/vmag2
let eta_pct = 100*pout/pin
let rin_ohm = 1/g
let cin_pf = 1e12*b/omega
let vamp = sqrt(vmag2)
let pin_uw = pin*1e6
echo "eta_pct = $&eta_pct"
echo "rin_ohm = $&rin_ohm"
echo "vrect_v = $&vrect_avg"
echo "cin_pf = $&cin_pf"
echo "vdiff_v = $&vamp"
echo "pin_uw = $&pin_uw"
echo "runs = $&iter"
.endc
.end
