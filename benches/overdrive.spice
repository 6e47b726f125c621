Okatune overdrive: carrier step 13 dB above nominal into 100 kohm
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/bank.spice
.include ../circuit/rectifier.spice
.include ../circuit/boot.spice
.include ../circuit/limiter.spice
.include ../circuit/por.spice
.include ../circuit/sampler.spice
.include ../circuit/drivers.spice
.include ../circuit/power_switch.spice

.param p_dbm = 15.0
.param r_chip = 100k
.include receiver.spice

.control
save v(vout) v(vrect) v(ready) v(xdut.vdda) v(xdut.xboot.vboot)
* 25 points a carrier period: its figure is the clamps' level, and at 50 points the run takes
* about twice as long
tran 40p 12.1u 0 40p
meas tran vout_seen_v max v(vout)
meas tran vrect_max_v max v(vrect)
meas tran vdda_max_v max v(xdut.vdda)
meas tran vboot_max_v max v(xdut.xboot.vboot)

* the rail's highest value means something only once the chip has been connected
let t_ready = 1
let ready_margin = v(ready) - 0.5 * v(xdut.vdda)
meas tran t_ready when ready_margin=0.02 rise=1
if t_ready lt 12.1u
  let vout_max_v = vout_seen_v
else
  echo "ready never rose, so the chip was never connected and the rail's highest value is not measured"
  let vout_max_v = 10
end
echo "vout_max_v = $&vout_max_v"
.endc
.end
