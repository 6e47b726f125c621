.subckt boot rectp rectn vdda off vss

* pump, two-phase dickson of native devices
* 0.08 ua at vgs 0, so reverse loss stays below the pump current
xd1 vss vss p1 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.68 ps=1.68
* 50 ff a stage keeps the input near 0.5 pf differential
xc1 rectp p1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xd2 p1 p1 p2 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.68 ps=1.68
xc2 rectn p2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xd3 p2 p2 p3 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.68 ps=1.68
xc3 rectp p3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xd4 p3 p3 p4 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.68 ps=1.68
xc4 rectn p4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xd5 p4 p4 p5 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.68 ps=1.68
xc5 rectp p5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xd6 p5 p5 p6 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.68 ps=1.68
xc6 rectn p6 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xd7 p6 p6 p7 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.68 ps=1.68
xc7 rectp p7 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xd8 p7 p7 p8 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.68 ps=1.68
xc8 rectn p8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xd9 p8 p8 p9 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.68 ps=1.68
xc9 rectp p9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xd10 p9 p9 vboot vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.68 ps=1.68

* own hold
* 0.8 pf
xhold vboot vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* clamp near 1.8 v
* 0.6 v a device at a microamp
xk1 vboot vboot k1 k1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk2 k1 k1 k2 k2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk3 k2 k2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* boot switch
* native, so it conducts from 0 v with its gate at vboot
xsw vboot gsw vdda vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* depletion pull-up of about 80 na
xpu vboot gsw gsw vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.68 ps=1.68
* pulls the gate to vss while off is high
xpd gsw off vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimate
cw_vboot vboot 0 5f
* wire estimate
cw_gsw gsw 0 2f
.ends boot
