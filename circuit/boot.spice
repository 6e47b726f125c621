.subckt boot rectp rectn vdda startup_off off vss

* start-up capacitance
* natives are inverted at zero bias. each group reaches the far side of the tank through a mim, so it
* counts in full across the tank, and drops once xp and xn are lifted above the tank.
* 100 um instances, since the model lumps substrate resistance per instance and the depleted residual's
* loss falls with the instance size (0.74 uw at 0.45 v for 18 a side, 3.5 uw for 3 of 600 um). the layout
* must give every instance its own substrate tap ring for this to hold
xvp0 xp rectp xp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvp1 xp rectp xp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvp2 xp rectp xp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvp3 xp rectp xp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvp4 xp rectp xp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvp5 xp rectp xp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvp6 xp rectp xp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvp7 xp rectp xp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvp8 xp rectp xp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvp9 xp rectp xp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvp10 xp rectp xp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvp11 xp rectp xp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvp12 xp rectp xp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvp13 xp rectp xp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvp14 xp rectp xp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvp15 xp rectp xp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvp16 xp rectp xp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvp17 xp rectp xp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvn0 xn rectn xn vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvn1 xn rectn xn vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvn2 xn rectn xn vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvn3 xn rectn xn vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvn4 xn rectn xn vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvn5 xn rectn xn vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvn6 xn rectn xn vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvn7 xn rectn xn vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvn8 xn rectn xn vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvn9 xn rectn xn vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvn10 xn rectn xn vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvn11 xn rectn xn vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvn12 xn rectn xn vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvn13 xn rectn xn vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvn14 xn rectn xn vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvn15 xn rectn xn vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvn16 xn rectn xn vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
xvn17 xn rectn xn vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=14.5 pd=101.7 ps=101.7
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
* 24 pf mims and native switches of l 0.5, about 25 ohm at vgs 0, so the drive reaches the pump from the
* carrier step. off lifts php and phn and grounds gdrv, which leaves the pump without drive
xcdp rectp sp sky130_fd_pr__cap_mim_m3_1 w=110 l=110
xsdp sp gdrv php vss sky130_fd_pr__nfet_03v3_nvt w=480 l=0.5 nf=48 ad=69.6 as=69.6 pd=487 ps=487
xodp off off php vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.68 ps=1.68
xcdn rectn sn sky130_fd_pr__cap_mim_m3_1 w=110 l=110
xsdn sn gdrv phn vss sky130_fd_pr__nfet_03v3_nvt w=480 l=0.5 nf=48 ad=69.6 as=69.6 pd=487 ps=487
xodn off off phn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.68 ps=1.68

* pump
* ten stages of 2 pf. 0.42 um fingers at l 0.9, 400 na at 0.1 v forward against 50 na at vgs 0 a finger.
* the chain stands on off, so once off rises it parks vboot near off and keeps the boot switch shut
xd1 off off p1 vss sky130_fd_pr__nfet_03v3_nvt w=53.76 l=0.9 nf=128 ad=15.6 as=15.6 pd=181.8 ps=181.8
xc1 php p1 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xd2 p1 p1 p2 vss sky130_fd_pr__nfet_03v3_nvt w=53.76 l=0.9 nf=128 ad=15.6 as=15.6 pd=181.8 ps=181.8
xc2 phn p2 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xd3 p2 p2 p3 vss sky130_fd_pr__nfet_03v3_nvt w=53.76 l=0.9 nf=128 ad=15.6 as=15.6 pd=181.8 ps=181.8
xc3 php p3 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xd4 p3 p3 p4 vss sky130_fd_pr__nfet_03v3_nvt w=53.76 l=0.9 nf=128 ad=15.6 as=15.6 pd=181.8 ps=181.8
xc4 phn p4 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xd5 p4 p4 p5 vss sky130_fd_pr__nfet_03v3_nvt w=53.76 l=0.9 nf=128 ad=15.6 as=15.6 pd=181.8 ps=181.8
xc5 php p5 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xd6 p5 p5 p6 vss sky130_fd_pr__nfet_03v3_nvt w=53.76 l=0.9 nf=128 ad=15.6 as=15.6 pd=181.8 ps=181.8
xc6 phn p6 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xd7 p6 p6 p7 vss sky130_fd_pr__nfet_03v3_nvt w=53.76 l=0.9 nf=128 ad=15.6 as=15.6 pd=181.8 ps=181.8
xc7 php p7 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xd8 p7 p7 p8 vss sky130_fd_pr__nfet_03v3_nvt w=53.76 l=0.9 nf=128 ad=15.6 as=15.6 pd=181.8 ps=181.8
xc8 phn p8 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xd9 p8 p8 p9 vss sky130_fd_pr__nfet_03v3_nvt w=53.76 l=0.9 nf=128 ad=15.6 as=15.6 pd=181.8 ps=181.8
xc9 php p9 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xd10 p9 p9 p10 vss sky130_fd_pr__nfet_03v3_nvt w=53.76 l=0.9 nf=128 ad=15.6 as=15.6 pd=181.8 ps=181.8
xc10 phn p10 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xdout p10 p10 vboot vss sky130_fd_pr__nfet_03v3_nvt w=53.76 l=0.9 nf=128 ad=15.6 as=15.6 pd=181.8 ps=181.8

* own hold, 3 pf
xhold vboot vss sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* vboot clamp
* diodes of l 2 set the knee and charge the shunt's gate fast enough for the stronger pump at ss_cold.
* 100 um shunt for the pump's current under overdrive
xshunt vboot gclamp vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29.0 as=29.0 pd=200.58 ps=200.58
xk1 vboot vboot k1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=2 nf=2 ad=0.24 as=0.24 pd=2.52 ps=2.52
xk2 k1 k1 gclamp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=2 nf=2 ad=0.24 as=0.24 pd=2.52 ps=2.52
xkpd gclamp vss vss vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.68 ps=1.68

* drive switches' gate
* follows vboot, and off grounds it hard
xpu2 vboot gdrv gdrv vss sky130_fd_pr__nfet_03v3_nvt w=0.84 l=0.9 nf=2 ad=0.24 as=0.24 pd=2.52 ps=2.52
xkick2 vboot gdrv sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xpd2 gdrv off vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boot switch
* l 0.9, since a native of l 0.5 passes 30 times more at vgs 0
xsw vboot gcut vdda vss sky130_fd_pr__nfet_03v3_nvt w=33.6 l=0.9 nf=40 ad=9.74 as=9.74 pd=50.4 ps=50.4
* gcut is pumped one stage above p10 from php, so it sits about 0.1 v above vboot while the drive is on.
* without carrier or drive the two diodes leave it below vboot, so no vboot pull-up is used
xpka p10 p10 pk vss sky130_fd_pr__nfet_03v3_nvt w=0.84 l=0.9 nf=2 ad=0.24 as=0.24 pd=2.52 ps=2.52
xcpk php pk sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xpkb pk pk gcut vss sky130_fd_pr__nfet_03v3_nvt w=0.84 l=0.9 nf=2 ad=0.24 as=0.24 pd=2.52 ps=2.52
* kick from gdrv, so gcut rises with the drive's gate and is thrown down when off grounds gdrv
xkick gdrv gcut sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* the pull-down at off is limited to about 50 na by a native at vgs 0. a full lvt pull-down drew 7 ua
* from off through the chain and the gate diodes, and let vboot sag
xpd gcut off gsink vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink gsink vss vss vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.68 ps=1.68

* wire estimate
cw_vboot vboot vss 5f
cw_xp xp vss 20f
cw_xn xn vss 20f
cw_php php vss 10f
cw_phn phn vss 10f
cw_gcut gcut vss 5f
cw_gdrv gdrv vss 5f
.ends boot
