gate drivers switching, crossover current and cold start
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/drivers.spice
.include ../circuit/bank.spice
.include ../circuit/power_switch.spice
.param vdd=1.0

* switching at the corner supply, loaded by the bank and the power switch
vda vdda 0 {vdd}
vrc vrect 0 {vdd}
vin cin 0 pulse(0 {vdd} 100n 2n 2n 1u 4u)
rin0 cin c0 3k
rin1 cin c1 3k
rin2 cin c2 3k
rin3 cin c3 3k
rin4 cin c4 3k
rcal cin cal 3k
rsoft cin soft 3k
rload cin load 3k
rsup cin sup 3k
xdrv c0 c1 c2 c3 c4 cal soft load sup g0 g1 g2 g3 g4 calg sg lg spg vrect vmax vdda 0 drivers
xbank rfp rfn g0 g1 g2 g3 g4 0 bank
rfp rfp 0 1meg
rfn rfn 0 1meg
xps vrect vout vrect vdda sg lg spg calg vdda vmax 0 power_switch
rchip vout 0 40k
cchip vout 0 50p

* cold start with every input low, vdda first then vrect and vaux
vdb vddb 0 pwl(0 0 100n 0 1.1u {vdd})
vrb vrb 0 pwl(0 0 1.5u 0 2.5u {vdd})
rbin bin 0 3k
xdb bin bin bin bin bin bin bin bin bin gb0 gb1 gb2 gb3 gb4 calgb sgb lgb spgb vrb vmaxb vddb 0 drivers
cgb0 gb0 0 0.2p
cgb1 gb1 0 0.4p
cgb2 gb2 0 0.8p
cgb3 gb3 0 1.6p
cgb4 gb4 0 3.2p
xpsb vrb voutb vrb vddb sgb lgb spgb calgb 0 vmaxb 0 power_switch
rchipb voutb 0 40k
cchipb voutb 0 50p

* cold start, vrect and vaux first then vdda
vdc vddc 0 pwl(0 0 1.5u 0 2.5u {vdd})
vrcc vrcc 0 pwl(0 0 100n 0 1.1u {vdd})
xdc bin bin bin bin bin bin bin bin bin gc0 gc1 gc2 gc3 gc4 calgc sgc lgc spgc vrcc vmaxc vddc 0 drivers
cgc0 gc0 0 0.2p
cgc1 gc1 0 0.4p
cgc2 gc2 0 0.8p
cgc3 gc3 0 1.6p
cgc4 gc4 0 3.2p
xpsc vrcc voutc vrcc vddc sgc lgc spgc calgc 0 vmaxc 0 power_switch
rchipc voutc 0 40k
cchipc voutc 0 50p

.control
save v(cin) v(vrect) v(g0) v(g4) v(calg) v(sg) v(lg) v(spg) v(vout) i(vda) i(vrc) v(voutb) v(voutc) v(lgb) v(lgc) v(vrb) v(vrcc) v(spgb) v(spgc) v(vddb) v(vddc) @m.xpsb.xsupa.msky130_fd_pr__pfet_01v8[id] @m.xpsc.xsupa.msky130_fd_pr__pfet_01v8[id]
save @m.xdrv.xpa0.msky130_fd_pr__pfet_01v8[id] @m.xdrv.xna0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdrv.xpb0.msky130_fd_pr__pfet_01v8[id] @m.xdrv.xnb0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdrv.xpo0.msky130_fd_pr__pfet_01v8[id] @m.xdrv.xno0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdrv.xpa1.msky130_fd_pr__pfet_01v8[id] @m.xdrv.xna1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdrv.xpb1.msky130_fd_pr__pfet_01v8[id] @m.xdrv.xnb1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdrv.xpo1.msky130_fd_pr__pfet_01v8[id] @m.xdrv.xno1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdrv.xpa2.msky130_fd_pr__pfet_01v8[id] @m.xdrv.xna2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdrv.xpb2.msky130_fd_pr__pfet_01v8[id] @m.xdrv.xnb2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdrv.xpo2.msky130_fd_pr__pfet_01v8[id] @m.xdrv.xno2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdrv.xpa3.msky130_fd_pr__pfet_01v8[id] @m.xdrv.xna3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdrv.xpb3.msky130_fd_pr__pfet_01v8[id] @m.xdrv.xnb3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdrv.xpo3.msky130_fd_pr__pfet_01v8[id] @m.xdrv.xno3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdrv.xpa4.msky130_fd_pr__pfet_01v8[id] @m.xdrv.xna4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdrv.xpb4.msky130_fd_pr__pfet_01v8[id] @m.xdrv.xnb4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdrv.xpo4.msky130_fd_pr__pfet_01v8[id] @m.xdrv.xno4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdrv.xpc1.msky130_fd_pr__pfet_01v8[id] @m.xdrv.xnc1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdrv.xpc2.msky130_fd_pr__pfet_01v8[id] @m.xdrv.xnc2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdrv.xpisoft.msky130_fd_pr__pfet_01v8[id] @m.xdrv.xnisoft.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdrv.xplsoft.msky130_fd_pr__pfet_01v8[id] @m.xdrv.xnlsoft.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdrv.xprsoft.msky130_fd_pr__pfet_01v8[id] @m.xdrv.xnrsoft.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdrv.xpiload.msky130_fd_pr__pfet_01v8[id] @m.xdrv.xniload.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdrv.xplload.msky130_fd_pr__pfet_01v8[id] @m.xdrv.xnlload.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdrv.xprload.msky130_fd_pr__pfet_01v8[id] @m.xdrv.xnrload.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdrv.xpisupply.msky130_fd_pr__pfet_01v8[id] @m.xdrv.xnisupply.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdrv.xplsupply.msky130_fd_pr__pfet_01v8[id] @m.xdrv.xnlsupply.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdrv.xprsupply.msky130_fd_pr__pfet_01v8[id] @m.xdrv.xnrsupply.msky130_fd_pr__nfet_01v8_lvt[id]
tran 0.2n 3u
let through = 0*time
let a = abs(@m.xdrv.xpa0.msky130_fd_pr__pfet_01v8[id])
let b = abs(@m.xdrv.xna0.msky130_fd_pr__nfet_01v8_lvt[id])
let m = (a + b - abs(a - b))/2
let through = (through + m + abs(through - m))/2
let a = abs(@m.xdrv.xpb0.msky130_fd_pr__pfet_01v8[id])
let b = abs(@m.xdrv.xnb0.msky130_fd_pr__nfet_01v8_lvt[id])
let m = (a + b - abs(a - b))/2
let through = (through + m + abs(through - m))/2
let a = abs(@m.xdrv.xpo0.msky130_fd_pr__pfet_01v8[id])
let b = abs(@m.xdrv.xno0.msky130_fd_pr__nfet_01v8_lvt[id])
let m = (a + b - abs(a - b))/2
let through = (through + m + abs(through - m))/2
let a = abs(@m.xdrv.xpa1.msky130_fd_pr__pfet_01v8[id])
let b = abs(@m.xdrv.xna1.msky130_fd_pr__nfet_01v8_lvt[id])
let m = (a + b - abs(a - b))/2
let through = (through + m + abs(through - m))/2
let a = abs(@m.xdrv.xpb1.msky130_fd_pr__pfet_01v8[id])
let b = abs(@m.xdrv.xnb1.msky130_fd_pr__nfet_01v8_lvt[id])
let m = (a + b - abs(a - b))/2
let through = (through + m + abs(through - m))/2
let a = abs(@m.xdrv.xpo1.msky130_fd_pr__pfet_01v8[id])
let b = abs(@m.xdrv.xno1.msky130_fd_pr__nfet_01v8_lvt[id])
let m = (a + b - abs(a - b))/2
let through = (through + m + abs(through - m))/2
let a = abs(@m.xdrv.xpa2.msky130_fd_pr__pfet_01v8[id])
let b = abs(@m.xdrv.xna2.msky130_fd_pr__nfet_01v8_lvt[id])
let m = (a + b - abs(a - b))/2
let through = (through + m + abs(through - m))/2
let a = abs(@m.xdrv.xpb2.msky130_fd_pr__pfet_01v8[id])
let b = abs(@m.xdrv.xnb2.msky130_fd_pr__nfet_01v8_lvt[id])
let m = (a + b - abs(a - b))/2
let through = (through + m + abs(through - m))/2
let a = abs(@m.xdrv.xpo2.msky130_fd_pr__pfet_01v8[id])
let b = abs(@m.xdrv.xno2.msky130_fd_pr__nfet_01v8_lvt[id])
let m = (a + b - abs(a - b))/2
let through = (through + m + abs(through - m))/2
let a = abs(@m.xdrv.xpa3.msky130_fd_pr__pfet_01v8[id])
let b = abs(@m.xdrv.xna3.msky130_fd_pr__nfet_01v8_lvt[id])
let m = (a + b - abs(a - b))/2
let through = (through + m + abs(through - m))/2
let a = abs(@m.xdrv.xpb3.msky130_fd_pr__pfet_01v8[id])
let b = abs(@m.xdrv.xnb3.msky130_fd_pr__nfet_01v8_lvt[id])
let m = (a + b - abs(a - b))/2
let through = (through + m + abs(through - m))/2
let a = abs(@m.xdrv.xpo3.msky130_fd_pr__pfet_01v8[id])
let b = abs(@m.xdrv.xno3.msky130_fd_pr__nfet_01v8_lvt[id])
let m = (a + b - abs(a - b))/2
let through = (through + m + abs(through - m))/2
let a = abs(@m.xdrv.xpa4.msky130_fd_pr__pfet_01v8[id])
let b = abs(@m.xdrv.xna4.msky130_fd_pr__nfet_01v8_lvt[id])
let m = (a + b - abs(a - b))/2
let through = (through + m + abs(through - m))/2
let a = abs(@m.xdrv.xpb4.msky130_fd_pr__pfet_01v8[id])
let b = abs(@m.xdrv.xnb4.msky130_fd_pr__nfet_01v8_lvt[id])
let m = (a + b - abs(a - b))/2
let through = (through + m + abs(through - m))/2
let a = abs(@m.xdrv.xpo4.msky130_fd_pr__pfet_01v8[id])
let b = abs(@m.xdrv.xno4.msky130_fd_pr__nfet_01v8_lvt[id])
let m = (a + b - abs(a - b))/2
let through = (through + m + abs(through - m))/2
let a = abs(@m.xdrv.xpc1.msky130_fd_pr__pfet_01v8[id])
let b = abs(@m.xdrv.xnc1.msky130_fd_pr__nfet_01v8_lvt[id])
let m = (a + b - abs(a - b))/2
let through = (through + m + abs(through - m))/2
let a = abs(@m.xdrv.xpc2.msky130_fd_pr__pfet_01v8[id])
let b = abs(@m.xdrv.xnc2.msky130_fd_pr__nfet_01v8_lvt[id])
let m = (a + b - abs(a - b))/2
let through = (through + m + abs(through - m))/2
let a = abs(@m.xdrv.xpisoft.msky130_fd_pr__pfet_01v8[id])
let b = abs(@m.xdrv.xnisoft.msky130_fd_pr__nfet_01v8_lvt[id])
let m = (a + b - abs(a - b))/2
let through = (through + m + abs(through - m))/2
let a = abs(@m.xdrv.xplsoft.msky130_fd_pr__pfet_01v8[id])
let b = abs(@m.xdrv.xnlsoft.msky130_fd_pr__nfet_01v8_lvt[id])
let m = (a + b - abs(a - b))/2
let through = (through + m + abs(through - m))/2
let a = abs(@m.xdrv.xprsoft.msky130_fd_pr__pfet_01v8[id])
let b = abs(@m.xdrv.xnrsoft.msky130_fd_pr__nfet_01v8_lvt[id])
let m = (a + b - abs(a - b))/2
let through = (through + m + abs(through - m))/2
let a = abs(@m.xdrv.xpiload.msky130_fd_pr__pfet_01v8[id])
let b = abs(@m.xdrv.xniload.msky130_fd_pr__nfet_01v8_lvt[id])
let m = (a + b - abs(a - b))/2
let through = (through + m + abs(through - m))/2
let a = abs(@m.xdrv.xplload.msky130_fd_pr__pfet_01v8[id])
let b = abs(@m.xdrv.xnlload.msky130_fd_pr__nfet_01v8_lvt[id])
let m = (a + b - abs(a - b))/2
let through = (through + m + abs(through - m))/2
let a = abs(@m.xdrv.xprload.msky130_fd_pr__pfet_01v8[id])
let b = abs(@m.xdrv.xnrload.msky130_fd_pr__nfet_01v8_lvt[id])
let m = (a + b - abs(a - b))/2
let through = (through + m + abs(through - m))/2
let a = abs(@m.xdrv.xpisupply.msky130_fd_pr__pfet_01v8[id])
let b = abs(@m.xdrv.xnisupply.msky130_fd_pr__nfet_01v8_lvt[id])
let m = (a + b - abs(a - b))/2
let through = (through + m + abs(through - m))/2
let a = abs(@m.xdrv.xplsupply.msky130_fd_pr__pfet_01v8[id])
let b = abs(@m.xdrv.xnlsupply.msky130_fd_pr__nfet_01v8_lvt[id])
let m = (a + b - abs(a - b))/2
let through = (through + m + abs(through - m))/2
let a = abs(@m.xdrv.xprsupply.msky130_fd_pr__pfet_01v8[id])
let b = abs(@m.xdrv.xnrsupply.msky130_fd_pr__nfet_01v8_lvt[id])
let m = (a + b - abs(a - b))/2
let through = (through + m + abs(through - m))/2
meas tran through_max max through from=50n to=3u
let shoot_through_ua = through_max*1e6
echo "shoot_through_ua = $&shoot_through_ua"
meas tran idd_max max i(vda) from=50n to=3u
meas tran idd_min min i(vda) from=50n to=3u
let vdda_peak_ua = abs(idd_min)*1e6
echo "vdda_peak_ua = $&vdda_peak_ua"
meas tran vdd_now find v(vrect) at=10n
let v50 = 0.5*vdd_now
let v10 = 0.1*vdd_now
let v90 = 0.9*vdd_now
meas tran t_in_rise when v(cin)=$&v50 rise=1
meas tran t_in_fall when v(cin)=$&v50 fall=1
meas tran t_g4_on when v(g4)=$&v90 rise=1
meas tran t_g4_off when v(g4)=$&v10 fall=1
meas tran t_g0_on when v(g0)=$&v90 rise=1
meas tran t_lg_on when v(lg)=$&v10 fall=1
meas tran t_spg_on when v(spg)=$&v10 fall=1
meas tran t_cal_on when v(calg)=$&v90 rise=1
let g4_on_ns = (t_g4_on - t_in_rise)*1e9
let g4_off_ns = (t_g4_off - t_in_fall)*1e9
let g0_on_ns = (t_g0_on - t_in_rise)*1e9
let load_on_ns = (t_lg_on - t_in_rise)*1e9
meas tran lg_end find v(lg) at=3u
let load_off_frac = lg_end/vdd_now
let supply_on_ns = (t_spg_on - t_in_rise)*1e9
let cal_on_ns = (t_cal_on - t_in_rise)*1e9
echo "g4_on_ns = $&g4_on_ns"
echo "g4_off_ns = $&g4_off_ns"
echo "g0_on_ns = $&g0_on_ns"
echo "load_on_ns = $&load_on_ns"
echo "load_off_frac = $&load_off_frac"
echo "supply_on_ns = $&supply_on_ns"
echo "cal_on_ns = $&cal_on_ns"
* cold start: the rail must stay dark and the supply switch shut
meas tran voutb_max max v(voutb) from=0 to=3u
meas tran voutc_max max v(voutc) from=0 to=3u
meas tran isupb_hi max @m.xpsb.xsupa.msky130_fd_pr__pfet_01v8[id] from=0 to=3u
meas tran isupb_lo min @m.xpsb.xsupa.msky130_fd_pr__pfet_01v8[id] from=0 to=3u
let isupb = abs(isupb_hi)
if abs(isupb_lo) > isupb
  let isupb = abs(isupb_lo)
end
meas tran isupc_hi max @m.xpsc.xsupa.msky130_fd_pr__pfet_01v8[id] from=0 to=3u
meas tran isupc_lo min @m.xpsc.xsupa.msky130_fd_pr__pfet_01v8[id] from=0 to=3u
let isupc = abs(isupc_hi)
if abs(isupc_lo) > isupc
  let isupc = abs(isupc_lo)
end
let cold_vout_mv = 1000*voutb_max
if voutc_max > voutb_max
  let cold_vout_mv = 1000*voutc_max
end
let cold_supply_na = 1e9*isupb
if isupc > isupb
  let cold_supply_na = 1e9*isupc
end
echo "cold_vout_mv = $&cold_vout_mv"
echo "cold_supply_na = $&cold_supply_na"
.endc
.end
