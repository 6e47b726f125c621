okatune start-up rectifier, cold start on the link with every bank bit open
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include link.spice
.include ../circuit/bank.spice
.include ../circuit/boot.spice

* +2 dBm available from 50 ohm, carrier step at 0.1 us
vsrc s 0 dc 0 sin(0 {sqrt(8*50*1e-3*10**(2.0/10))} {f0} 0.1u)
rsrc s src 50
xlink src rfp rfn link

* bank held at code 0 through the reset
xbank rfp rfn 0 0 0 0 0 0 bank

* main rectifier input
crect rfp rfn 0.6p

* search outputs held low through the logic's output resistance
vstart starts 0 0
rstart starts startup_off 3k
voff offs 0 0
roff offs off 3k

xdut rfp rfn vdda startup_off off 0 boot
xhold vdda 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* reset-state load, 2 uA at 0.8 V
rload vdda 0 400k

* kit's mim density, read to pick the cold coil
vcapsense capsense 0 {sw_cap_mim_ca * 1e15}

.control
save v(vdda) v(rfp) v(rfn) v(capsense) v(xdut.vboot)

* nominal coil from a carrier step
tran 1n 3u 0 20p
meas tran vdda_max_v max v(vdda)
let t_release_us = 4
let t_window = 1.4u
if vdda_max_v gt 0.8
  meas tran trel when v(vdda)=0.8 rise=1
  let t_release_us = (trel - 0.1u) * 1e6
  let t_window = trel
else
  echo "vdda stopped at $&vdda_max_v V, below the 0.80 V release"
end
echo "t_release_us = $&t_release_us"
let vd = v(rfp) - v(rfn)
let t_from = t_window - 0.1u
meas tran vd_pp pp vd from=$&t_from to=$&t_window
let tank_amp_v = vd_pp / 2
echo "tank_amp_v = $&tank_amp_v"
meas tran vboot_nom_max_v max v(xdut.vboot)
echo "vboot_nom_max_v = $&vboot_nom_max_v"
let mim_density = v(capsense)[0]
set coil_cold = -0.08
if mim_density gt 2.1
  set coil_cold = 0.08
end
destroy all

* worst cold tank, the coil that lies further from the start-up tuning, +8% with the capacitors high and -8% otherwise
alterparam coil_error = $coil_cold
reset
save v(vdda) v(rfp) v(rfn)
* 20 ps steps, since 50 ps damped the detuned tank and moved vdda at 10 us by 40%.
* vdda slows as it rises, so a line through its last 2 us bounds it from above. the 40 us run is
* made only when that line reaches 1.10 V by then
tran 1n 10u 0 20p
meas tran vdda_8us find v(vdda) at=8u
meas tran vdda_10us find v(vdda) at=9.99u
let vdda_bound = vdda_10us + (vdda_10us - vdda_8us) * 15
set t_end = 10u
set t_at = 9.99u
set long_run = 0
let vdda_cold_10us = vdda_10us
set v10 = "$&vdda_10us"
if vdda_bound gt 1.1
  set long_run = 1
  destroy all
  tran 1n 40u 0 20p
  set t_end = 40u
  set t_at = 39.99u
end
meas tran vdda_cold_end_v find v(vdda) at=$t_at
meas tran vdda_cold_max_v max v(vdda)
let t_run_cold_us = 41
if vdda_cold_max_v gt 1.1
  meas tran trun when v(vdda)=1.1 rise=1
  let t_run_cold_us = (trun - 0.1u) * 1e6
else
  if $long_run = 1
    echo "vdda stopped at $&vdda_cold_max_v V from the cold tank within 40 us, below 1.10 V"
  else
    echo "vdda at $v10 V from the cold tank at 10 us, rising too slowly to reach 1.10 V by 40 us"
  end
end
echo "t_run_cold_us = $&t_run_cold_us"
echo "vdda_cold_end_v = $&vdda_cold_end_v"
let vdc = v(rfp) - v(rfn)
let t_from = $t_end - 0.1u
meas tran vdc_pp pp vdc from=$&t_from to=$t_at
let cold_tank_amp_v = vdc_pp / 2
echo "cold_tank_amp_v = $&cold_tank_amp_v"
.endc
.end
