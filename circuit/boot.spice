.subckt boot rectp rectn vdda startup_off off vss

* start-up capacitance
* natives are inverted at zero bias. each group reaches the far side of the tank through a mim, so it
* counts in full across the tank, and drops once xp and xn are lifted above the tank.
* 600 um instances keep the residual q near 270, since the model lumps substrate resistance per instance
xvp0 xp rectp xp vss sky130_fd_pr__nfet_03v3_nvt w=600 l=0.9 nf=60 ad=87 as=87 pd=601.7 ps=601.7
xvp1 xp rectp xp vss sky130_fd_pr__nfet_03v3_nvt w=600 l=0.9 nf=60 ad=87 as=87 pd=601.7 ps=601.7
xvp2 xp rectp xp vss sky130_fd_pr__nfet_03v3_nvt w=600 l=0.9 nf=60 ad=87 as=87 pd=601.7 ps=601.7
xvn0 xn rectn xn vss sky130_fd_pr__nfet_03v3_nvt w=600 l=0.9 nf=60 ad=87 as=87 pd=601.7 ps=601.7
xvn1 xn rectn xn vss sky130_fd_pr__nfet_03v3_nvt w=600 l=0.9 nf=60 ad=87 as=87 pd=601.7 ps=601.7
xvn2 xn rectn xn vss sky130_fd_pr__nfet_03v3_nvt w=600 l=0.9 nf=60 ad=87 as=87 pd=601.7 ps=601.7
* 11 pf, sets the step to the bank's code 16
xmp xp rectn sky130_fd_pr__cap_mim_m3_1 w=75 l=75
xmn xn rectp sky130_fd_pr__cap_mim_m3_1 w=75 l=75

* removal
* native passes draw the charge from vboot and lift xp and xn to about 0.6 v with startup_off at 1.0 v
xupp vboot startup_off xp vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.68 ps=1.68
xupn vboot startup_off xn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.68 ps=1.68
* return to startup_off, on at vgs 0 in reset and cut off once xp and xn are lifted. in reset they let
* xp and xn rectify up to the tank's common mode, which leaves the varactors at zero bias
xdnp xp vss startup_off vss sky130_fd_pr__nfet_03v3_nvt w=1.68 l=0.9 nf=4 ad=0.49 as=0.49 pd=3.5 ps=3.5
xdnn xn vss startup_off vss sky130_fd_pr__nfet_03v3_nvt w=1.68 l=0.9 nf=4 ad=0.49 as=0.49 pd=3.5 ps=3.5

* tank common mode
xcmp rectp rectn vss vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.68 ps=1.68
xcmn rectn rectp vss vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.68 ps=1.68

* pump drive
* 8 pf mims and native switches, on from vgs 0 while every node is low. off lifts php and phn and
* grounds gcut, which leaves the pump without drive
xcdp rectp sp sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xsdp sp gcut php vss sky130_fd_pr__nfet_03v3_nvt w=120 l=0.5 nf=12 ad=17.4 as=17.4 pd=121.7 ps=121.7
xodp off off php vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.68 ps=1.68
xcdn rectn sn sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xsdn sn gcut phn vss sky130_fd_pr__nfet_03v3_nvt w=120 l=0.5 nf=12 ad=17.4 as=17.4 pd=121.7 ps=121.7
xodn off off phn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.68 ps=1.68

* pump
* 0.42 um fingers at l 0.9, 400 na at 0.1 v forward against 50 na at vgs 0 a finger.
* the chain stands on off, so once off rises it parks vboot near off and keeps the boot switch shut
xd1 off off p1 vss sky130_fd_pr__nfet_03v3_nvt w=53.76 l=0.9 nf=128 ad=15.6 as=15.6 pd=181.8 ps=181.8
xc1 php p1 sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xd2 p1 p1 p2 vss sky130_fd_pr__nfet_03v3_nvt w=53.76 l=0.9 nf=128 ad=15.6 as=15.6 pd=181.8 ps=181.8
xc2 phn p2 sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xd3 p2 p2 p3 vss sky130_fd_pr__nfet_03v3_nvt w=53.76 l=0.9 nf=128 ad=15.6 as=15.6 pd=181.8 ps=181.8
xc3 php p3 sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xd4 p3 p3 p4 vss sky130_fd_pr__nfet_03v3_nvt w=53.76 l=0.9 nf=128 ad=15.6 as=15.6 pd=181.8 ps=181.8
xc4 phn p4 sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xd5 p4 p4 p5 vss sky130_fd_pr__nfet_03v3_nvt w=53.76 l=0.9 nf=128 ad=15.6 as=15.6 pd=181.8 ps=181.8
xc5 php p5 sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xd6 p5 p5 p6 vss sky130_fd_pr__nfet_03v3_nvt w=53.76 l=0.9 nf=128 ad=15.6 as=15.6 pd=181.8 ps=181.8
xc6 phn p6 sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xd7 p6 p6 p7 vss sky130_fd_pr__nfet_03v3_nvt w=53.76 l=0.9 nf=128 ad=15.6 as=15.6 pd=181.8 ps=181.8
xc7 php p7 sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xd8 p7 p7 p8 vss sky130_fd_pr__nfet_03v3_nvt w=53.76 l=0.9 nf=128 ad=15.6 as=15.6 pd=181.8 ps=181.8
xc8 phn p8 sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xdout p8 p8 vboot vss sky130_fd_pr__nfet_03v3_nvt w=53.76 l=0.9 nf=128 ad=15.6 as=15.6 pd=181.8 ps=181.8

* own hold, 3 pf
xhold vboot vss sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* vboot clamp
* long diodes set the knee near 1.6 v, 100 um shunt for the pump's current under overdrive
xshunt vboot gclamp vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29.0 as=29.0 pd=200.58 ps=200.58
xk1 vboot vboot k1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.68 ps=1.68
xk2 k1 k1 gclamp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.68 ps=1.68
xkpd gclamp vss vss vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.68 ps=1.68

* boot switch
* gate on gcut, which sits a little below vboot, so that vdda above vboot sees vgs below 0.
* l 0.9, since a native of l 0.5 passes 30 times more at vgs 0
xsw vboot gcut vdda vss sky130_fd_pr__nfet_03v3_nvt w=16.8 l=0.9 nf=20 ad=4.87 as=4.87 pd=25.2 ps=25.2
xpu vboot gcut gcut vss sky130_fd_pr__nfet_03v3_nvt w=0.84 l=0.9 nf=2 ad=0.24 as=0.24 pd=2.52 ps=2.52
* lifts gcut with vboot, since the pull-up alone stalls from body effect
xkick vboot gcut sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* opens the boot switch and the pump drive
xpd gcut off vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimate
cw_vboot vboot vss 5f
cw_xp xp vss 20f
cw_xn xn vss 20f
cw_php php vss 10f
cw_phn phn vss 10f
cw_gcut gcut vss 5f
.ends boot
