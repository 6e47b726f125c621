limiter clamp and leakage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/limiter.spice

vdda vdda 0 {vdd}

* clamping, fed by a current
iin 0 va 1m
xhi va vdda 0 limiter

* leakage at 1.3 V
vlk vb 0 1.3
xlo vb vdda 0 limiter

.control
op
let clamp_1ma_v = v(va)
let leak_1v3_na = -1e9*i(vlk)
echo "clamp_1ma_v = $&clamp_1ma_v"
echo "leak_1v3_na = $&leak_1v3_na"
alter iin dc = 10u
op
let clamp_10ua_v = v(va)
echo "clamp_10ua_v = $&clamp_10ua_v"
.endc
.end
