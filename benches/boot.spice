okatune start-up rectifier, cold start with the tank detuned
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/boot.spice

.param amp=0.1

* detuned tank as 287 ohm differential source
vs sp sn dc 0 sin(0 {amp} 990meg)
rfloat sn 0 1g
rsp sp rectp 143.5
rsn sn rectn 143.5

* off held low through the logic's output resistance
voff offs 0 0
roff offs off 3k

xdut rectp rectn vdda off 0 boot
chold vdda 0 10p
* reset block and leakage, about 1 ua at 0.8 v
rload vdda 0 800k

.tran 20p 2u 0 20p

.control
save v(vdda) v(xdut.vboot)
foreach a 0.1 0.07 0.12
  alterparam amp = $a
  reset
  run
  let trel = -1
  meas tran trel when v(vdda)=0.8 rise=1
  meas tran vbmax max v(xdut.vboot)
  meas tran vend find v(vdda) at=2u
  let tag = $a*1000
  if trel > 0
    let t_us = trel*1e6
    echo "t_release_us_a$&tag = $&t_us"
  else
    echo "vdda below 0.8 v at 2 us with $a v"
  end
  echo "vboot_max_v_a$&tag = $&vbmax"
  echo "vdda_v_a$&tag = $&vend"
  destroy all
end
.endc
.end
