power switch drop, soft current, calibration load and supply blocking
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/power_switch.spice

* four copies of the block, one for each test

* strong switch, 25 uA out of vout, gate driven low through 3 kohm
vr1 vr1 0 1.0
vg1 gs1 0 pwl(0 1.0 10n 1.0 12n 0)
rg1 gs1 lg1 3k
iload1 vo1 0 25u
vh1 gh1 0 1.0
rh1 gh1 sg1 3k
xs1 vr1 vo1 vr1 vr1 sg1 lg1 vr1 0 0 vm1 0 power_switch

* soft switch on from the start into 40 kohm and 50 pF, 10 pF store fed by 30 uA and precharged to 1.0 V
ifeed 0 vr2 30u
cstore vr2 0 10p
vg2 gs2 0 0
rg2 gs2 sg2 3k
vh2 gh2 0 1.0
rh2 gh2 lg2 3k
rchip vo2 0 40k
cchip vo2 0 50p
xs2 vr2 vo2 vr2 vr2 sg2 lg2 vr2 0 0 vm2 0 power_switch

* calibration load on vaux = 1.0 V, cal_g at the lowest and highest vdda
vr3 vr3 0 1.0
vc3 cg3 0 0.8
rc3 cg3 cgb3 3k
vh3 gh3 0 1.0
rh3 gh3 hg3 3k
xs3 vr3 vo3 vr3 vr3 hg3 hg3 vr3 cgb3 0 vm3 0 power_switch
rvo3 vo3 0 1meg
vr4 vr4 0 1.0
vc4 cg4 0 1.3
rc4 cg4 cgb4 3k
xs4 vr4 vo4 vr4 vr4 hg3 hg3 vr4 cgb4 0 vm4 0 power_switch
rvo4 vo4 0 1meg

* supply switch open, gate at the higher rail, both directions
vx5 vx5 0 0.3
vd5 vd5 0 1.0
vgs5 gs5 0 1.0
rgs5 gs5 sup5 3k
xs5 vx5 vo5 vx5 vd5 vx5 vx5 sup5 0 0 vm5 0 power_switch
rvo5 vo5 0 1meg
vx6 vx6 0 1.5
vd6 vd6 0 0.9
vgs6 gs6 0 1.5
rgs6 gs6 sup6 3k
xs6 vx6 vo6 vx6 vd6 vx6 vx6 sup6 0 0 vm6 0 power_switch
rvo6 vo6 0 1meg

* feed into vdda before ready: vaux above vdda, vaux below vdda, and the reset still asserted
vx7 vx7 0 1.2
vd7 vd7 0 1.0
vp7 pr7 0 1.0
xs7 vx7 vo7 vx7 vd7 vx7 vx7 vx7 0 pr7 vm7 0 power_switch
rvo7 vo7 0 1meg
vx8 vx8 0 0.6
vd8 vd8 0 1.0
xs8 vx8 vo8 vx8 vd8 vx8 vx8 vm8 0 vd8 vm8 0 power_switch
rvo8 vo8 0 1meg
vx9 vx9 0 1.2
vd9 vd9 0 0.7
vp9 pr9 0 0
xs9 vx9 vo9 vx9 vd9 vx9 vx9 vx9 0 pr9 vm9 0 power_switch
rvo9 vo9 0 1meg

.ic v(vr2)=1.0 v(vo2)=0

.control
save v(vr1) v(vo1) v(vr2) v(vo2) i(vr3) i(vr4) i(vd5) i(vd6) i(vd7) i(vx8) i(vd9) @m.xs2.xsoft.msky130_fd_pr__pfet_01v8[id]
tran 1n 3u uic
meas tran drop find v(vo1) at=2.9u
let strong_drop_mv = (1.0 - drop)*1000
echo "strong_drop_mv = $&strong_drop_mv"
meas tran isoft avg @m.xs2.xsoft.msky130_fd_pr__pfet_01v8[id] from=10n to=30n
let soft_ua = abs(isoft)*1e6
echo "soft_ua = $&soft_ua"
meas tran vrect_min_v min v(vr2) from=0 to=3u
echo "vrect_min_v = $&vrect_min_v"
meas tran vout_end find v(vo2) at=3u
echo "soft_vout_v = $&vout_end"
meas tran ical_lo find i(vr3) at=2.9u
meas tran ical_hi find i(vr4) at=2.9u
* vr3 also feeds the open switches, whose leakage is far below the load
let cal_ua = -ical_lo*1e6
let cal_hi_ua = -ical_hi*1e6
echo "cal_ua = $&cal_ua"
echo "cal_ua_vdda13 = $&cal_hi_ua"
meas tran ilk5 find i(vd5) at=2.9u
meas tran ilk6 find i(vd6) at=2.9u
let leak_a = abs(ilk5)*1e9
let leak_b = abs(ilk6)*1e9
echo "supply_leak_vdda_na = $&leak_a"
echo "supply_leak_vaux_na = $&leak_b"
let supply_leak_na = leak_a
if leak_b > leak_a
  let supply_leak_na = leak_b
end
echo "supply_leak_na = $&supply_leak_na"

* feed: current into vdda, current back into vaux while vaux is the lower, and current into vdda
* with the reset asserted
meas tran ifeed find i(vd7) at=2.9u
meas tran irev find i(vx8) at=2.9u
meas tran ioff find i(vd9) at=2.9u
let feed_ua = ifeed*1e6
let feed_reverse_na = irev*1e9
let feed_reset_na = ioff*1e9
echo "feed_ua = $&feed_ua"
echo "feed_reverse_na = $&feed_reverse_na"
echo "feed_reset_na = $&feed_reset_na"
.endc
.end
