okatune rectifier, one stage against amplitude
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/rectifier.spice

.param amp = 0.4

* differential drive, 10 ohm a side
vs sp sn dc 0 sin(0 {amp} 990meg)
rfloat sn 0 1g
rsp sp tp 10
rsn sn tn 10
vpa tp a 0
vpb tn b 0

* housekeeping rail and a stand-in for the negative bias rail
vdda vdda 0 1.0
vneg vneg 0 -0.3

* bottom stage with its own bias cell and start kick
xdut a b 0 out nb pb vdda 0 rectifier_stage
xbias 0 out nb pb vdda vdda vneg rectifier_bias
vkick kick 0 pwl(0 1.0 5n 1.0 7n 0)
xkick kick pb sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xkick2 kick pb sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* a quarter of 40 kohm and of the storage
rload out 0 10k
cload out 0 2.5p

.tran 20p 0.8u 0 20p

.control
save v(a) v(b) v(out) i(vpa) i(vpb)
foreach level 0.2 0.3 0.4 0.5
  alterparam amp = $level
  reset
  run
  let pin_t = v(a)*i(vpa) + v(b)*i(vpb)
  let pout_t = v(out)*v(out)/10k
  let vd = v(a) - v(b)
  let pin = 0
  let pout = 0
  let vdpp = 0
  meas tran pin avg pin_t from=0.6u to=0.8u
  meas tran pout avg pout_t from=0.6u to=0.8u
  meas tran vdpp pp vd from=0.6u to=0.8u
  let tag = $level*1000
  if (pin > 0) & (vdpp > 0)
    let eta = 100*pout/pin
    let rin = (vdpp/2)^2/(2*pin)
    echo "eta_pct_a$&tag = $&eta"
    echo "rin_ohm_a$&tag = $&rin"
  else
    echo "measure failed at amplitude $level"
  end
  destroy all
end
.endc
.end
