por release and re-assert on a slow supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/por.spice

* up to 1.95 V in 10 us, down to 0 V in 10 us, then a steady 1.0 V for the supply current
vsup src 0 pwl(0 0 10u 1.95 12u 1.95 22u 0 24u 0 26u 1.0 40u 1.0)
rsrc src vdda 1k
xdut vdda por_n 0 por
* logic input
cload por_n 0 5f

.control
save v(vdda) v(por_n) i(vsup)
tran 5n 40u
let margin = v(por_n) - 0.5*v(vdda)

meas tran vrel find v(vdda) when margin=0 rise=1
meas tran trel when margin=0 rise=1
let release_v = vrel
echo "release_v = $&release_v"

* glitch before the release and low spots after it, up to the top of the ramp
let before = trel - 50n
meas tran glitch_peak max margin from=0.2u to=$&before
let glitch_mv = 1000*glitch_peak
echo "glitch_mv = $&glitch_mv"
let after = trel + 200n
meas tran high_low min margin from=$&after to=12u
let high_margin_mv = 1000*high_low
echo "high_margin_mv = $&high_margin_mv"

* supply current at 1.0 V, after the nodes have settled
meas tran iavg avg i(vsup) from=35u to=40u
let idd_na = -1e9*iavg
echo "idd_na = $&idd_na"

* the ramp ends at 0 V, so a working block always re-asserts
let vfall = -1
meas tran vfall find v(vdda) when margin=0 fall=1 from=12u to=24u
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
