Okatune cold start from a carrier step at the nominal source, then efficiency at -10 dBm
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

* levelling loop
* 12 us after the carrier step the source is trimmed until -10 dBm enters the rectifiers; the
* loop settles within 0.5 us and efficiency is taken over the 2 us after that
.param t_level = 12.1u
.param p_target = 100u
bpower power 0 v = v(power_rect) + v(power_boot)
rpower power power_filtered 1k
cpower power_filtered 0 50p
btrim 0 level_trim i = 3m * ({p_target} - v(power_filtered)) / {p_target} * (time > {t_level})
ctrim level_trim 0 1n

.control
save v(vout) v(vrect) v(ready) v(rfp) v(rfn) i(vprobe_aux) v(power) v(power_boot) v(power_filtered)
save v(xdut.vdda) v(xdut.por_n) v(xdut.run) v(xdut.startup_off) v(xdut.soft_en)
* 50 points a carrier period. A full run takes over an hour, so the run pauses 4 us after the
* carrier step, past run's budget at every corner, and goes on only if run has risen and the
* main rectifier has started (vrect above 0.5 V). A run that stops there reports every later
* figure as failing.
stop when time > 4.1u
tran 20p 14.6u 0 20p
* run counts only once the reset has released, since the search ignores it before
let t_release_pause = 1
let t_run = 1
let release_margin = v(xdut.por_n) - 0.5 * v(xdut.vdda)
let run_margin = v(xdut.run) - 0.5 * v(xdut.vdda)
meas tran t_release_pause when release_margin=0.02 rise=1
if t_release_pause lt 4.1u
  meas tran t_run when run_margin=0.02 rise=1 from=$&t_release_pause
end
meas tran vrect_pause_v find v(vrect) at=4.09u
let cold_start = (t_run lt 4.1u) and (vrect_pause_v gt 0.5)
if t_run gt 4.1u
  let t_run = 4.1u + 1u
end
if cold_start
  delete all
  resume
else
  echo "run did not rise, or the main rectifier did not start, within 4 us of the carrier step, so the run stops there"
end

* events, each read against half of vdda; an event that never comes reads as 1 s
let t_end = 14.6u
if cold_start eq 0
  let t_end = 4.1u
end
let t_release = 1
let t_first = 1
let t_soft = 1
let t_ready = 1
let t_rail = 1
let release_margin = v(xdut.por_n) - 0.5 * v(xdut.vdda)
let first_margin = v(xdut.startup_off) - 0.5 * v(xdut.vdda)
let soft_margin = v(xdut.soft_en) - 0.5 * v(xdut.vdda)
let ready_margin = v(ready) - 0.5 * v(xdut.vdda)
meas tran t_release when release_margin=0.02 rise=1
meas tran t_first when first_margin=0.02 rise=1
meas tran t_soft when soft_margin=0.02 rise=1
meas tran t_ready when ready_margin=0.02 rise=1
meas tran t_rail when v(vout)=0.9 rise=1
let reached = (t_ready lt 12.1u) and (t_rail lt 12.1u)

* release, run and the first edge
let t_release_us = (t_release - 0.1u) * 1e6
let t_run_us = (t_run - 0.1u) * 1e6
let t_first_us = (t_first - 0.1u) * 1e6
if t_release gt t_end
  let t_release_us = (t_end - 0.1u) * 1e6 + 1
end
if t_first gt t_end
  let t_first_us = (t_end - 0.1u) * 1e6 + 1
end
echo "t_release_us = $&t_release_us"
echo "t_run_us = $&t_run_us"
echo "t_first_us = $&t_first_us"
* vdda at the release and at the first edge; an event that never came reads 0 V
let vdda_release_v = 0
let vdda_first_v = 0
if t_release lt t_end
  meas tran vdda_release_v find v(xdut.vdda) at=$&t_release
else
  echo "no release within the run"
end
if t_first lt t_end
  meas tran vdda_first_v find v(xdut.vdda) at=$&t_first
else
  echo "no first edge within the run"
end
echo "vdda_release_v = $&vdda_release_v"
echo "vdda_first_v = $&vdda_first_v"

* tank amplitude over 40 ns just before the first edge and 0.5 us after it, lowest vdda and
* vrect from the first edge to ready; all read 0 V without a first edge
let tank = v(rfp) - v(rfn)
let tank_pp_before = 0
let tank_pp_after = 0
let vdda_min_search_v = 0
let vrect_min_v = 0
if t_first lt t_end - 0.6u
  let t_before_a = t_first - 45n
  let t_before_b = t_first - 5n
  let t_after_a = t_first + 0.5u
  let t_after_b = t_first + 0.54u
  meas tran tank_pp_before pp tank from=$&t_before_a to=$&t_before_b
  meas tran tank_pp_after pp tank from=$&t_after_a to=$&t_after_b
  let t_search_end = t_ready
  if t_search_end gt t_end
    let t_search_end = t_end
  end
  meas tran vdda_min_search_v min v(xdut.vdda) from=$&t_first to=$&t_search_end
  meas tran vrect_min_v min v(vrect) from=$&t_first to=$&t_search_end
end
let tank_before_v = tank_pp_before / 2
let tank_after_v = tank_pp_after / 2
echo "tank_before_v = $&tank_before_v"
echo "tank_after_v = $&tank_after_v"
echo "vdda_min_search_v = $&vdda_min_search_v"
echo "vrect_min_v = $&vrect_min_v"
meas tran vrect_max_v max v(vrect)
meas tran vdda_max_v max v(xdut.vdda)

if reached
  * connect, rail, rail current and the start-up rectifier after ready, at the nominal source
  let connect_us = (t_ready - t_soft) * 1e6
  let t_done = t_ready
  if t_rail gt t_ready
    let t_done = t_rail
  end
  let ready_us = (t_done - 0.1u) * 1e6
  let t_settled = t_ready + 0.3u
  if t_settled gt 11.9u
    let t_settled = 11.9u
  end
  meas tran vout_v avg v(vout) from=11.9u to=12.1u
  meas tran rail_current avg i(vprobe_aux) from=$&t_settled to=12.1u
  meas tran boot_power avg v(power_boot) from=$&t_settled to=12.1u
  let rail_ua = rail_current * 1e6
  let boot_after_uw = boot_power * 1e6
  echo "connect_us = $&connect_us"
  echo "ready_us = $&ready_us"
  echo "vout_v = $&vout_v"
  echo "rail_ua = $&rail_ua"
  echo "boot_after_uw = $&boot_after_uw"

  * efficiency over 2 us once levelled: the chip's energy counts what its 50 pF took on
  let t_eta_a = 12.6u
  let t_eta_b = 14.6u
  let p_load = v(vout) * v(vout) / 40k
  meas tran p_in avg v(power) from=$&t_eta_a to=$&t_eta_b
  meas tran p_out_resistive avg p_load from=$&t_eta_a to=$&t_eta_b
  meas tran vout_a find v(vout) at=$&t_eta_a
  meas tran vout_b find v(vout) at=$&t_eta_b
  let p_out = p_out_resistive + 0.5 * 50p * (vout_b * vout_b - vout_a * vout_a) / 2u
  let eta_pct = 100 * p_out / p_in
  let p_in_dbm = 10 * log10(p_in / 1m)
  let level_error_db = p_in_dbm + 10
  echo "eta_pct = $&eta_pct"
  echo "p_in_dbm = $&p_in_dbm"
  echo "level_error_db = $&level_error_db"
else
  * no ready or no rail within 12 us: these values fail their rows, the time one past the
  * planned end of the run
  echo "the receiver did not reach ready and a 0.9 V rail within 12 us of the carrier step"
  let ready_us = 15.5
  echo "ready_us = $&ready_us"
  echo "vout_v = 0"
  echo "rail_ua = 1000"
  echo "boot_after_uw = 1000"
  echo "connect_us = 1000"
  echo "eta_pct = 0"
end
.endc
.end
