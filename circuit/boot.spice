.subckt boot rectp rectn vdda por_n off vss

* cold-start varactor
* natives are inverted at zero bias, so the varactor is at its largest with every node at 0 v
* and drops once ctl sits above the tank. 300 um instances because the model lumps substrate
* resistance per instance.
* 11 a side tune the cold tank with the bank open and the rectifier's 0.6 pF
xvp0 ctl rectp ctl vss sky130_fd_pr__nfet_03v3_nvt w=300 l=0.9 nf=30 ad=43.5 as=43.5 pd=300.87 ps=300.87
xvp1 ctl rectp ctl vss sky130_fd_pr__nfet_03v3_nvt w=300 l=0.9 nf=30 ad=43.5 as=43.5 pd=300.87 ps=300.87
xvp2 ctl rectp ctl vss sky130_fd_pr__nfet_03v3_nvt w=300 l=0.9 nf=30 ad=43.5 as=43.5 pd=300.87 ps=300.87
xvp3 ctl rectp ctl vss sky130_fd_pr__nfet_03v3_nvt w=300 l=0.9 nf=30 ad=43.5 as=43.5 pd=300.87 ps=300.87
xvp4 ctl rectp ctl vss sky130_fd_pr__nfet_03v3_nvt w=300 l=0.9 nf=30 ad=43.5 as=43.5 pd=300.87 ps=300.87
xvp5 ctl rectp ctl vss sky130_fd_pr__nfet_03v3_nvt w=300 l=0.9 nf=30 ad=43.5 as=43.5 pd=300.87 ps=300.87
xvp6 ctl rectp ctl vss sky130_fd_pr__nfet_03v3_nvt w=300 l=0.9 nf=30 ad=43.5 as=43.5 pd=300.87 ps=300.87
xvp7 ctl rectp ctl vss sky130_fd_pr__nfet_03v3_nvt w=300 l=0.9 nf=30 ad=43.5 as=43.5 pd=300.87 ps=300.87
xvp8 ctl rectp ctl vss sky130_fd_pr__nfet_03v3_nvt w=300 l=0.9 nf=30 ad=43.5 as=43.5 pd=300.87 ps=300.87
xvp9 ctl rectp ctl vss sky130_fd_pr__nfet_03v3_nvt w=300 l=0.9 nf=30 ad=43.5 as=43.5 pd=300.87 ps=300.87
xvp10 ctl rectp ctl vss sky130_fd_pr__nfet_03v3_nvt w=300 l=0.9 nf=30 ad=43.5 as=43.5 pd=300.87 ps=300.87
* 11 a side tune the cold tank with the bank open and the rectifier's 0.6 pF
xvn0 ctl rectn ctl vss sky130_fd_pr__nfet_03v3_nvt w=300 l=0.9 nf=30 ad=43.5 as=43.5 pd=300.87 ps=300.87
xvn1 ctl rectn ctl vss sky130_fd_pr__nfet_03v3_nvt w=300 l=0.9 nf=30 ad=43.5 as=43.5 pd=300.87 ps=300.87
xvn2 ctl rectn ctl vss sky130_fd_pr__nfet_03v3_nvt w=300 l=0.9 nf=30 ad=43.5 as=43.5 pd=300.87 ps=300.87
xvn3 ctl rectn ctl vss sky130_fd_pr__nfet_03v3_nvt w=300 l=0.9 nf=30 ad=43.5 as=43.5 pd=300.87 ps=300.87
xvn4 ctl rectn ctl vss sky130_fd_pr__nfet_03v3_nvt w=300 l=0.9 nf=30 ad=43.5 as=43.5 pd=300.87 ps=300.87
xvn5 ctl rectn ctl vss sky130_fd_pr__nfet_03v3_nvt w=300 l=0.9 nf=30 ad=43.5 as=43.5 pd=300.87 ps=300.87
xvn6 ctl rectn ctl vss sky130_fd_pr__nfet_03v3_nvt w=300 l=0.9 nf=30 ad=43.5 as=43.5 pd=300.87 ps=300.87
xvn7 ctl rectn ctl vss sky130_fd_pr__nfet_03v3_nvt w=300 l=0.9 nf=30 ad=43.5 as=43.5 pd=300.87 ps=300.87
xvn8 ctl rectn ctl vss sky130_fd_pr__nfet_03v3_nvt w=300 l=0.9 nf=30 ad=43.5 as=43.5 pd=300.87 ps=300.87
xvn9 ctl rectn ctl vss sky130_fd_pr__nfet_03v3_nvt w=300 l=0.9 nf=30 ad=43.5 as=43.5 pd=300.87 ps=300.87
xvn10 ctl rectn ctl vss sky130_fd_pr__nfet_03v3_nvt w=300 l=0.9 nf=30 ad=43.5 as=43.5 pd=300.87 ps=300.87

* varactor bias
* native pass from vboot, held near vgs 0 by por_n until release. it leaks about 0.1 ua before
* release, and afterwards its few ua let the pump refill vboot so vdda does not sag to the re-assert level
xbias vboot por_n ctl vss sky130_fd_pr__nfet_03v3_nvt w=0.84 l=0.9 nf=2 ad=0.24 as=0.24 pd=2.84 ps=2.84
* two natives in series sink a few na, enough to empty ctl after a power-down
xctlpd1 ctl vss ctlmid vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.68 ps=1.68
xctlpd2 ctlmid vss vss vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.68 ps=1.68

* tank common mode
* holds the tank near vss so ctl cannot lift it through the varactor
xcmp rectp rectn vss vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.68 ps=1.68
xcmn rectn rectp vss vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.68 ps=1.68

* pump
* 0.42 um fingers at l 0.9, 400 na at 0.1 v forward against 50 na at vgs 0 a finger
xd1 vss vss p1 vss sky130_fd_pr__nfet_03v3_nvt w=26.88 l=0.9 nf=64 ad=7.8 as=7.8 pd=90.9 ps=90.9
* 0.67 pf, 240 ohm at 990 mhz, well above the diode's own capacitance
xc1 rectp p1 sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xd2 p1 p1 p2 vss sky130_fd_pr__nfet_03v3_nvt w=26.88 l=0.9 nf=64 ad=7.8 as=7.8 pd=90.9 ps=90.9
xc2 rectn p2 sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xd3 p2 p2 p3 vss sky130_fd_pr__nfet_03v3_nvt w=26.88 l=0.9 nf=64 ad=7.8 as=7.8 pd=90.9 ps=90.9
xc3 rectp p3 sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xd4 p3 p3 p4 vss sky130_fd_pr__nfet_03v3_nvt w=26.88 l=0.9 nf=64 ad=7.8 as=7.8 pd=90.9 ps=90.9
xc4 rectn p4 sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xd5 p4 p4 p5 vss sky130_fd_pr__nfet_03v3_nvt w=26.88 l=0.9 nf=64 ad=7.8 as=7.8 pd=90.9 ps=90.9
xc5 rectp p5 sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xd6 p5 p5 p6 vss sky130_fd_pr__nfet_03v3_nvt w=26.88 l=0.9 nf=64 ad=7.8 as=7.8 pd=90.9 ps=90.9
xc6 rectn p6 sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xd7 p6 p6 p7 vss sky130_fd_pr__nfet_03v3_nvt w=26.88 l=0.9 nf=64 ad=7.8 as=7.8 pd=90.9 ps=90.9
xc7 rectp p7 sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xd8 p7 p7 p8 vss sky130_fd_pr__nfet_03v3_nvt w=26.88 l=0.9 nf=64 ad=7.8 as=7.8 pd=90.9 ps=90.9
xc8 rectn p8 sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xd9 p8 p8 p9 vss sky130_fd_pr__nfet_03v3_nvt w=26.88 l=0.9 nf=64 ad=7.8 as=7.8 pd=90.9 ps=90.9
xc9 rectp p9 sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xd10 p9 p9 p10 vss sky130_fd_pr__nfet_03v3_nvt w=26.88 l=0.9 nf=64 ad=7.8 as=7.8 pd=90.9 ps=90.9
xc10 rectn p10 sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xdout p10 p10 vboot vss sky130_fd_pr__nfet_03v3_nvt w=26.88 l=0.9 nf=64 ad=7.8 as=7.8 pd=90.9 ps=90.9

* own hold, 3 pf, slows vboot at a carrier step under overdrive so the clamp can catch it
xhold vboot vss sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* vboot clamp
* sized for the pump's short-circuit current at 1.5 v drive
xshunt vboot gclamp vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29.0 as=29.0 pd=200.58 ps=200.58
* two lvt drops put the shunt's gate about 1 v below vboot. wide, so they charge the shunt's gate
* within the carrier step under overdrive with little extra drop
xk1 vboot vboot k1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk2 k1 k1 gclamp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 50 na at vgs 0 holds the shunt off
xkpd gclamp vss vss vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.68 ps=1.68

* boot switch
* native, so it conducts from 0 v with its gate at vboot
xsw vboot gsw vdda vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* depletion pull-up, 0.6 um so body effect on gsw stalls it later, 0.6 ua at vgs 0
xpu0 vboot gsw gsw vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.68 ps=1.68
* pfet pull-up for higher vboot, where the native stalls at ss_cold from body effect.
* long, to keep its current through xpd small once off is high
xpu gsw vss vboot vboot sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.68 ps=1.68
* holds the gate at vss while off is high
xpd gsw off vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimate
cw_vboot vboot vss 5f
* wire estimate
cw_ctl ctl vss 20f
* wire estimate
cw_gsw gsw vss 2f
.ends boot
