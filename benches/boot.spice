okatune start-up rectifier, cold start on the link with every bank bit open
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include link.spice
.include ../circuit/bank.spice
.include ../circuit/boot.spice

* +2 dbm available from 50 ohm, carrier step at 0.1 us
vsrc s 0 dc 0 sin(0 {sqrt(8*50*1e-3*10**(2.0/10))} {f0} 0.1u)
rsrc s src 50
xlink src rfp rfn link

* bank held at code 0 through the reset
xbank rfp rfn 0 0 0 0 0 vdda 0 bank

* main rectifier input
crect rfp rfn 0.6p

* reset output, released at 0.80 v and re-asserted at 0.72 v, through the logic's output resistance
bpor pors 0 v = v(vdda) > (v(por_n) > 0.4 ? 0.72 : 0.8) ? v(vdda) : 0
rpor pors por_n 3k
cpor por_n 0 10f

* off held low by the logic
voff offs 0 0
roff offs off 3k

xdut rfp rfn vdda por_n off 0 boot
chold vdda 0 10p
* reset block and leakage, about 1 ua at 0.8 v
rload vdda 0 800k

.control
save v(vdda) v(xdut.vboot) v(xdut.ctl) v(rfp) v(rfn) v(por_n)
tran 1n 3u 0 20p

* a run that never reaches the release reports the run's length
let t_release_us = 2.9
meas tran vdda_max_v max v(vdda)
if vdda_max_v > 0.8
  meas tran trel when v(vdda)=0.8 rise=1
  let t_release_us = (trel - 0.1u) * 1e6
end
echo "t_release_us = $&t_release_us"
meas tran vdda_1us_v find v(vdda) at=1.1u
meas tran vdda_2us_v find v(vdda) at=2.1u
echo "vdda_1us_v = $&vdda_1us_v"
echo "vdda_2us_v = $&vdda_2us_v"

let vd = v(rfp) - v(rfn)
meas tran vd_pp pp vd from=0.9u to=1.0u
let tank_amp_v = vd_pp / 2
echo "tank_amp_v = $&tank_amp_v"

meas tran vdda_end_v find v(vdda) at=3u
meas tran vboot_max_v max v(xdut.vboot)
meas tran ctl_end_v find v(xdut.ctl) at=3u
echo "vdda_end_v = $&vdda_end_v"
echo "vboot_max_v = $&vboot_max_v"
echo "ctl_end_v = $&ctl_end_v"
.endc
.end
