Okatune cold start from a carrier step at the nominal source
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/bank.spice
.include ../circuit/rectifier.spice
.include ../circuit/boot.spice
.include ../circuit/limiter.spice
.include ../circuit/por.spice
.include ../circuit/sampler.spice
.include ../circuit/drivers.spice
.include ../circuit/power_switch.spice

.param p_dbm = 2.0
.param r_chip = 40k
.include receiver.spice

.control
save v(vout) v(vrect) v(ready) v(xdut.vdda) v(xdut.por_n) v(xdut.xboot.vboot) i(vprobe_aux)
tran 20p 13u 0 20p

* release and start-up time, with the logic outputs read against half of vdda; a run that
* never gets there reports the run's length
let t_release = 13u
let t_ready = 13u
let t_rail = 13u
let release_margin = v(xdut.por_n) - 0.5 * v(xdut.vdda)
let ready_margin = v(ready) - 0.5 * v(xdut.vdda)
meas tran t_release when release_margin=0.02 rise=1
meas tran t_ready when ready_margin=0.02 rise=1
meas tran t_rail when v(vout)=0.9 rise=1
let t_done = t_ready
if t_rail > t_ready
  let t_done = t_rail
end
let t_release_us = (t_release - 0.1u) * 1e6
let ready_us = (t_done - 0.1u) * 1e6
echo "t_release_us = $&t_release_us"
echo "ready_us = $&ready_us"

* rail, lowest vrect after release (after the carrier step if there is none), and the
* macro's own current at the end
meas tran vout_v avg v(vout) from=12.5u to=13u
let t_after = t_release
if t_after > 12.9u
  let t_after = 0.1u
end
meas tran vrect_min_v min v(vrect) from=$&t_after to=13u
meas tran vrect_max_v max v(vrect)
meas tran vdda_max_v max v(xdut.vdda)
meas tran vboot_max_v max v(xdut.xboot.vboot)
meas tran rail_current avg i(vprobe_aux) from=12.5u to=13u
let rail_ua = rail_current * 1e6
echo "rail_ua = $&rail_ua"
.endc
.end
