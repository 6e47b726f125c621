okatune start-up rectifier alone, start-up capacitance against the bank step, clamp, power after off and reverse current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/bank.spice
.include ../circuit/boot.spice

.param amp=0.45

* differential drive, 5 ohm a side, carrier step at 0.1 us
vs sp sn dc 0 sin(0 {amp} 990meg 0.1u) ac 1
rfloat sn 0 1g
rsp sp tp 5
rsn sn tn 5
vpa tp rectp 0
vpb tn rectn 0

* vdda on its hold and reset-state load, or joined to the rail through rda
xhold vdda 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
rload vdda 0 400k
vda rail 0 1.0
rda rail vdda 1e12

* search outputs through the logic's output resistance
vstart starts 0 pwl(0 0 1m 0 2m 0 3m 0)
rstart starts startup_off 3k
voff offs 0 pwl(0 0 1m 0 2m 0 3m 0)
roff offs off 3k

* vboot forced only for the ac cases and the reverse current, open otherwise
vboot vbs 0 0
rboot vbs xdut.vboot 1e12

* current into the block's vdda pin
vidd vdda vdda_pin 0
xdut rectp rectn vdda_pin startup_off off 0 boot

* bank alone for its code 0 and code 16, gates at the 1.0 V that the search drives
vbsp bsp 0 dc 0 ac 0.5
vbsn bsn 0 dc 0 ac 0.5 180
vbpa bsp bankp 0
vbpb bsn bankn 0
vg4 g4 0 0
xbank bankp bankn 0 0 0 0 g4 0 bank

.control
set w0 = 6.220353454107791e9

* bank step and unit, start-up capacitance at zero bias
op
ac lin 1 990e6 990e6
let cbank0 = imag(i(vbpa) / (v(bankp) - v(bankn))) / $w0
let ystart = i(vpa) / (v(rectp) - v(rectn))
let cstart = imag(ystart) / $w0
let q_start = imag(ystart) / real(ystart)
let cstart_pf = cstart * 1e12
echo "cstart_pf = $&cstart_pf"
echo "q_start = $&q_start"
set cb0 = "$&cbank0"
set cst = "$&cstart"
alter vg4 dc=1.0
op
ac lin 1 990e6 990e6
let cbank16 = imag(i(vbpa) / (v(bankp) - v(bankn))) / $w0
set cb16 = "$&cbank16"
alter vg4 dc=0

* operating amplitude from a discharged start, vdda joined to the rail, startup_off and then off rise
alter rda = 1
alter @vstart[pwl] = [ 0 0 0.4u 0 0.41u 1.0 1m 1.0 ]
alter @voff[pwl] = [ 0 0 1.0u 0 1.01u 1.0 1m 1.0 ]
save v(rectp) v(rectn) i(vpa) i(vpb) v(xdut.vboot) v(xdut.xp) i(vidd)
save @m.xdut.xupp.msky130_fd_pr__nfet_03v3_nvt[id] @m.xdut.xupn.msky130_fd_pr__nfet_03v3_nvt[id]
tran 1n 2.5u 0 20p
meas tran vboot_run_v avg v(xdut.vboot) from=0.3u to=0.4u
echo "vboot_run_v = $&vboot_run_v"
set vbrun = "$&vboot_run_v"
meas tran vboot_clamp_v max v(xdut.vboot)
echo "vboot_clamp_v = $&vboot_clamp_v"
let iup = @m.xdut.xupp.msky130_fd_pr__nfet_03v3_nvt[id] + @m.xdut.xupn.msky130_fd_pr__nfet_03v3_nvt[id]
meas tran q_up integ iup from=0.4u to=1.0u
let q_removal_pc = q_up * 1e12
echo "q_removal_pc = $&q_removal_pc"
meas tran xp_end avg v(xdut.xp) from=0.9u to=1.0u
echo "xp_removed_v = $&xp_end"
let xp_90 = 0.9 * xp_end
meas tran t_x90 when v(xdut.xp)=xp_90 rise=1 from=0.4u
let t_removal_ns = (t_x90 - 0.4u) * 1e9
echo "t_removal_ns = $&t_removal_ns"
meas tran vboot_dip_v min v(xdut.vboot) from=0.4u to=1.0u
echo "vboot_dip_v = $&vboot_dip_v"
let p_tank = v(rectp) * i(vpa) + v(rectn) * i(vpb)
meas tran p_on avg p_tank from=0.8u to=1.0u
let p_search_uw = p_on * 1e6
echo "p_search_uw = $&p_search_uw"
meas tran p_late avg p_tank from=1.5u to=2.0u
let p_late_uw = p_late * 1e6
echo "p_off_early_uw = $&p_late_uw"
meas tran p_off avg p_tank from=2.0u to=2.5u
let p_off_uw = p_off * 1e6
echo "p_off_uw = $&p_off_uw"
meas tran i_off avg i(vidd) from=2.0u to=2.5u
let idda_off_na = i_off * 1e9
echo "idda_off_na = $&idda_off_na"
destroy all

* after removal, vboot held at its level and vdda at the rail
alter @vstart[pwl] = [ 0 1.0 1m 1.0 2m 1.0 3m 1.0 ]
alter @voff[pwl] = [ 0 0 1m 0 2m 0 3m 0 ]
alter vboot dc=$vbrun
alter rboot = 1
op
ac lin 1 990e6 990e6
let yres = i(vpa) / (v(rectp) - v(rectn))
let cresidual = imag(yres) / $w0
let q_removed = imag(yres) / real(yres)
let cresidual_pf = cresidual * 1e12
let unit = ($cb16 - $cb0) / 16
let unit_pf = unit * 1e12
let step_units = (($cb16 + cresidual) - ($cb0 + $cst)) / unit
echo "cresidual_pf = $&cresidual_pf"
echo "q_removed = $&q_removed"
echo "unit_pf = $&unit_pf"
echo "step_units = $&step_units"
* the residual's own q, with the pump cut off the tank
alter @voff[pwl] = [ 0 1.0 1m 1.0 2m 1.0 3m 1.0 ]
op
ac lin 1 990e6 990e6
let ycut = i(vpa) / (v(rectp) - v(rectn))
let q_residual = imag(ycut) / real(ycut)
let c_after_off_pf = imag(ycut) / $w0 * 1e12
echo "q_residual = $&q_residual"
echo "c_after_off_pf = $&c_after_off_pf"

* reverse current, vdda at 1.2 V above vboot held at 1.0 V, off low, no carrier
alter @voff[pwl] = [ 0 0 1m 0 2m 0 3m 0 ]
alter @vstart[pwl] = [ 0 0 1m 0 2m 0 3m 0 ]
alter vda dc=1.2
alter vboot dc=1.0
op
let reverse_na = i(vidd) * 1e9
echo "reverse_na = $&reverse_na"
* reset state without carrier, vdda at 1.0 V from the main rectifier
alter rboot = 1e12
alter vda dc=1.0
op
let idda_reset_na = i(vidd) * 1e9
echo "idda_reset_na = $&idda_reset_na"

* overdrive from a discharged start, vdda on its hold
alter rda = 1e12
alterparam amp = 1.5
reset
save v(xdut.vboot) v(vdda)
tran 1n 2u 0 20p
meas tran vboot_max max v(xdut.vboot)
meas tran vdda_max max v(vdda)
let vboot_overdrive_v = vboot_max
if vdda_max gt vboot_max
  let vboot_overdrive_v = vdda_max
end
echo "vboot_overdrive_v = $&vboot_overdrive_v"
echo "vdda_overdrive_v = $&vdda_max"
.endc
.end
