okatune start-up rectifier after release and with off high, input capacitance, clamp and tank power
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/boot.spice

.param amp=0.45

* differential drive, 5 ohm a side, carrier step at 0.1 us
vs sp sn dc 0 sin(0 {amp} 990meg 0.1u) ac 1
rfloat sn 0 1g
rsp sp tp 5
rsn sn tn 5
vpa tp rectp 0
vpb tn rectn 0

* vdda from the main rectifier through the supply switch, por_n released, off high from the logic
vda vdda 0 {vdd}
vpor pors 0 {vdd}
rpor pors por_n 3k
voff offs 0 {vdd}
roff offs off 3k

xdut rectp rectn vdda por_n off 0 boot

.control
* input capacitance and q at 990 mhz, biased after release and cold
op
let vsupply = v(vdda)
set supply = $&vsupply
ac lin 1 990e6 990e6
let yin = i(vpa) / (v(rectp) - v(rectn))
let cin_biased_pf = imag(yin) / (2 * pi * 990e6) * 1e12
let q_biased = imag(yin) / real(yin)
echo "cin_biased_pf = $&cin_biased_pf"
echo "q_biased = $&q_biased"
alter vda dc=0
alter vpor dc=0
alter voff dc=0
op
ac lin 1 990e6 990e6
let ycold = i(vpa) / (v(rectp) - v(rectn))
let cin_cold_pf = imag(ycold) / (2 * pi * 990e6) * 1e12
let q_cold = imag(ycold) / real(ycold)
echo "cin_cold_pf = $&cin_cold_pf"
echo "q_cold = $&q_cold"
alter vda dc=$supply
alter vpor dc=$supply
alter voff dc=$supply

* tank power at 0.45 v and vboot at 1.5 v drive, both from a discharged start
save v(xdut.vboot) v(rectp) v(rectn) i(vpa) i(vpb)
foreach drive 0.45 1.5
  alterparam amp = $drive
  reset
  tran 1n 1.5u 0 20p
  let p_tank = v(rectp) * i(vpa) + v(rectn) * i(vpb)
  meas tran vboot_max max v(xdut.vboot)
  meas tran vboot_late max v(xdut.vboot) from=1.0u to=1.5u
  meas tran p_in avg p_tank from=1.0u to=1.5u
  let p_uw = p_in * 1e6
  if $drive = 0.45
    echo "vboot_clamp_v = $&vboot_max"
    echo "p_boot_uw = $&p_uw"
  else
    echo "vboot_overdrive_v = $&vboot_max"
    echo "vboot_overdrive_late_v = $&vboot_late"
    echo "p_boot_overdrive_uw = $&p_uw"
  end
  destroy all
end
.endc
.end
