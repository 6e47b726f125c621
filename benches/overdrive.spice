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
save v(vout) v(vrect) v(xdut.vdda) v(xdut.xboot.vboot)
* 25 points a carrier period, as in the startup bench
tran 40p 12.1u 0 40p
meas tran vout_max_v max v(vout)
meas tran vrect_max_v max v(vrect)
meas tran vdda_max_v max v(xdut.vdda)
meas tran vboot_max_v max v(xdut.xboot.vboot)
.endc
.end
