Okatune efficiency at -10 dBm into the rectifiers after the search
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

* levelling loop: once ready is high, the source is trimmed until -10 dBm enters the rectifiers
.param p_target = 100u
bpower power 0 v = v(rectp) * i(vprobe_p) + v(rectn) * i(vprobe_n)
rpower power power_filtered 1k
cpower power_filtered 0 200p
btrim 0 level_trim i = 2.5e-4 * ({p_target} - v(power_filtered)) / {p_target} * (v(ready) > 0.4)
ctrim level_trim 0 1n

.control
save v(vout) v(ready) v(power) v(power_filtered) v(level)
tran 20p 16u 0 20p

* power in and out over the last 2 us
meas tran p_in avg v(power) from=14u to=16u
meas tran v_out_rms rms v(vout) from=14u to=16u
meas tran level avg v(level) from=14u to=16u
let p_out = v_out_rms * v_out_rms / 40k
let eta_pct = 100 * p_out / p_in
let p_in_dbm = 10 * log10(p_in / 1m)
let level_error_db = p_in_dbm + 10
echo "eta_pct = $&eta_pct"
echo "p_in_dbm = $&p_in_dbm"
echo "level_error_db = $&level_error_db"
.endc
.end
