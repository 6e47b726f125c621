por ramp release and re-assert
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/por.spice

* 0 to 1.95 V in 10 us and back, then a steady 1.0 V for the supply current
vsup src 0 pwl(0 0 10u 1.95 12u 1.95 22u 0 24u 0 25u 1.0 60u 1.0)
rsrc src vdda 1k
xdut vdda por_n 0 por
* logic input
cload por_n 0 5f

.control
save v(vdda) v(por_n) i(vsup)
tran 5n 60u
let margin = v(por_n) - 0.5*v(vdda)
meas tran vrel find v(vdda) when margin=0 rise=1
meas tran trel when margin=0 rise=1
meas tran iavg avg i(vsup) from=50u to=60u
let before = trel - 50n
meas tran glitch_peak max margin from=0.5u to=$&before
let after = trel + 100n
meas tran hold_low min margin from=$&after to=10u
let release_v = vrel
let high_margin_mv = 1000*hold_low
let idd_na = -1e9*iavg
let glitch_mv = 1000*glitch_peak
echo "release_v = $&release_v"
echo "idd_na = $&idd_na"
echo "glitch_mv = $&glitch_mv"
echo "high_margin_mv = $&high_margin_mv"

* the re-assert may be missing, so it gets its own check
let vfall = -1
meas tran vfall find v(vdda) when margin=0 fall=1 from=12u to=22u
if vfall > 0
  let reassert_v = vfall
  let hysteresis_mv = 1000*(release_v - reassert_v)
  echo "reassert_v = $&reassert_v"
  echo "hysteresis_mv = $&hysteresis_mv"
else
  echo "no re-assert on the falling ramp"
end
.endc
.end
