por release, re-assert and run on a 10 us ramp, a quasi-static ramp and the receiver's rise
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/por.spice

* up to 1.95 V in 10 us, down to 0 V in 10 us, then a steady 1.0 V for the supply current
vsup src 0 pwl(0 0 10u 1.95 12u 1.95 22u 0 24u 0 26u 1.0 40u 1.0)
rsrc src vdda 1k
xdut vdda por_n run 0 por
* logic inputs
cload por_n 0 5f
cload_run run 0 5f

* quasi-static: 0 to 1.3 V in 100 us
vslow src_slow 0 pwl(0 0 100u 1.3)
rslow src_slow vdda_slow 1k
xslow vdda_slow por_n_slow run_slow 0 por
cload_slow por_n_slow 0 5f

* shaped like the start-up rectifier's rise: 0.5 V in 50 ns, towards 0.85 V with 1 us, then to 1.3 V
bshaped src_shaped 0 v = (time < 50n) ? 10e6 * time : ((time < 3.05u) ? 0.85 - 0.35 * exp(-(time - 50n) / 1u)
+ : 0.85 - 0.35 * exp(-3) + 0.15e6 * (time - 3.05u))
rshaped src_shaped vdda_shaped 1k
xshaped vdda_shaped por_n_shaped run_shaped 0 por
cload_shaped por_n_shaped 0 5f

.control
save v(vdda) v(por_n) v(run) i(vsup) v(vdda_slow) v(por_n_slow) v(vdda_shaped) v(por_n_shaped)
tran 5n 100u
let margin = v(por_n) - 0.5*v(vdda)
let run_margin = v(run) - 0.5*v(vdda)
let margin_slow = v(por_n_slow) - 0.5*v(vdda_slow)
let margin_shaped = v(por_n_shaped) - 0.5*v(vdda_shaped)

* release on each rise; a rise that never releases reads 0 V
let release_v = 0
let trel = 12u
meas tran release_v find v(vdda) when margin=0 rise=1
meas tran trel when margin=0 rise=1
echo "release_v = $&release_v"
let release_slow_v = 0
meas tran release_slow_v find v(vdda_slow) when margin_slow=0 rise=1
echo "release_slow_v = $&release_slow_v"
let release_shaped_v = 0
meas tran release_shaped_v find v(vdda_shaped) when margin_shaped=0 rise=1 from=0 to=7u
echo "release_shaped_v = $&release_shaped_v"

* por_n against vdda before the release on the 10 us ramp
let before = trel - 50n
let ratio = v(por_n) / (v(vdda) + 0.05)
meas tran glitch_ratio max ratio from=0.2u to=$&before
echo "glitch_ratio = $&glitch_ratio"

* run's thresholds on the 10 us ramp; one that never comes reads 0 V
let run_rise_v = 0
let run_fall_v = 0
meas tran run_rise_v find v(vdda) when run_margin=0 rise=1 from=0 to=12u
meas tran run_fall_v find v(vdda) when run_margin=0 fall=1 from=12u to=24u
let run_hysteresis_mv = 0
if run_fall_v gt 0
  let run_hysteresis_mv = 1000*(run_rise_v - run_fall_v)
end
echo "run_rise_v = $&run_rise_v"
echo "run_fall_v = $&run_fall_v"
echo "run_hysteresis_mv = $&run_hysteresis_mv"

* supply current at 1.0 V, after the nodes have settled
meas tran iavg avg i(vsup) from=35u to=40u
let idd_na = -1e9*iavg
echo "idd_na = $&idd_na"

* the ramp ends at 0 V, so a working block always re-asserts
let reassert_v = 0
meas tran reassert_v find v(vdda) when margin=0 fall=1 from=12u to=24u
let hysteresis_mv = 0
if reassert_v gt 0
  let hysteresis_mv = 1000*(release_v - reassert_v)
else
  echo "no re-assert on the falling ramp"
end
echo "reassert_v = $&reassert_v"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
