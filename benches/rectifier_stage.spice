okatune rectifier, one stage against amplitude
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/rectifier.spice

.param amp=0.4

* differential drive, 10 ohm a side
vs sp sn dc 0 sin(0 {amp} 990meg)
rfloat sn 0 1g
rsp sp tp 10
rsn sn tn 10
vpa tp a 0
vpb tn b 0

* bias rails three stage voltages away, as in the stack
xdut a b 0 out rn rp rectifier_stage
ern rn 0 out 0 3
erp rp 0 out 0 -2

* a quarter of 40 kohm and of the storage
rload out 0 10k
cload out 0 2.5p
.ic v(out)=0.25

.tran 20p 1.3u 0 20p

.control
save v(a) v(b) v(out) i(vpa) i(vpb)
foreach a 0.2 0.3 0.4 0.5
  alterparam amp = $a
  reset
  run
  let pin_t = v(a)*i(vpa) + v(b)*i(vpb)
  let pout_t = v(out)*v(out)/10k
  meas tran pin avg pin_t from=1.0u to=1.3u
  meas tran pout avg pout_t from=1.0u to=1.3u
  meas tran vout avg v(out) from=1.0u to=1.3u
  if (pin > 0) & (pout > 0)
    let vd = v(a)-v(b)
    meas tran vdpk pp vd from=1.0u to=1.3u
    let eta = 100*pout/pin
    let rin = (vdpk/2)^2/(2*pin)
    let tag = $a*1000
    echo "eta_pct_a$&tag = $&eta"
    echo "rin_ohm_a$&tag = $&rin"
    echo "vout_v_a$&tag = $&vout"
  else
    echo "measure failed at amplitude $a"
  end
  destroy all
end
.endc
.end
