limiter clamp and leakage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/limiter.spice

vdda vdda 0 {vdd}

* clamping, fed by a current, with vdda at the supply, at 0 V and tied to vaux
iin_supply 0 va_supply 1m
xclamp_supply va_supply vdda 0 limiter
iin_zero 0 va_zero 1m
xclamp_zero va_zero 0 0 limiter
iin_tied 0 va_tied 1m
xclamp_tied va_tied va_tied 0 limiter

* leakage at 1.3 V, the same three cases
vlk_supply vb_supply 0 1.3
xleak_supply vb_supply vdda 0 limiter
vlk_zero vb_zero 0 1.3
xleak_zero vb_zero 0 0 limiter
vlk_tied vb_tied 0 1.3
xleak_tied vb_tied vb_tied 0 limiter

.control
op
let clamps = vector(3)
let clamps[0] = v(va_supply)
let clamps[1] = v(va_zero)
let clamps[2] = v(va_tied)
let clamp_1ma_v = vecmax(clamps)
let clamp_1ma_supply_v = clamps[0]
let clamp_1ma_zero_v = clamps[1]
let clamp_1ma_tied_v = clamps[2]
let leaks = vector(3)
let leaks[0] = -1e9*i(vlk_supply)
let leaks[1] = -1e9*i(vlk_zero)
let leaks[2] = -1e9*i(vlk_tied)
let leak_1v3_na = vecmax(leaks)
echo "clamp_1ma_v = $&clamp_1ma_v"
echo "clamp_1ma_supply_v = $&clamp_1ma_supply_v"
echo "clamp_1ma_zero_v = $&clamp_1ma_zero_v"
echo "clamp_1ma_tied_v = $&clamp_1ma_tied_v"
echo "leak_1v3_na = $&leak_1v3_na"

alter iin_supply dc = 10u
alter iin_zero dc = 10u
alter iin_tied dc = 10u
op
let clamps = vector(3)
let clamps[0] = v(va_supply)
let clamps[1] = v(va_zero)
let clamps[2] = v(va_tied)
let clamp_10ua_v = vecmax(clamps)
echo "clamp_10ua_v = $&clamp_10ua_v"
.endc
.end
