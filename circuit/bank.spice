.subckt bank_unit rfp rfn a b g vss
* 0.50 pF a side, 0.25 pF differential when closed
xca rfp a sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcb b rfn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
* 21 ohm at 1.0 V gate at ss_cold, unit q 41
xsw a g b vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58
.ends bank_unit

.subckt bank rfp rfn g0 g1 g2 g3 g4 vss

* fixed part, 3.77 pF, so that code 16 tunes the nominal coil at tt beside the rectifier's
* 0.6 pF and the start-up capacitance's 2.7 pF residual
xcfix0 rfp rfn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfix1 rfp rfn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfix2 rfp rfn sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2

* bit 0
xu0_0 rfp rfn a0 b0 g0 vss bank_unit
* empties the floating nodes so the switch turns on
xpd0 a0 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* wire estimate
cw_a0 a0 vss 2f
cw_b0 b0 vss 2f
cw_g0 g0 vss 3f

* bit 1
xu1_0 rfp rfn a1 b1 g1 vss bank_unit
xu1_1 rfp rfn a1 b1 g1 vss bank_unit
* empties the floating nodes so the switch turns on
xpd1 a1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* wire estimate
cw_a1 a1 vss 4f
cw_b1 b1 vss 4f
cw_g1 g1 vss 6f

* bit 2
xu2_0 rfp rfn a2 b2 g2 vss bank_unit
xu2_1 rfp rfn a2 b2 g2 vss bank_unit
xu2_2 rfp rfn a2 b2 g2 vss bank_unit
xu2_3 rfp rfn a2 b2 g2 vss bank_unit
* empties the floating nodes so the switch turns on
xpd2 a2 g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* wire estimate
cw_a2 a2 vss 8f
cw_b2 b2 vss 8f
cw_g2 g2 vss 12f

* bit 3
xu3_0 rfp rfn a3 b3 g3 vss bank_unit
xu3_1 rfp rfn a3 b3 g3 vss bank_unit
xu3_2 rfp rfn a3 b3 g3 vss bank_unit
xu3_3 rfp rfn a3 b3 g3 vss bank_unit
xu3_4 rfp rfn a3 b3 g3 vss bank_unit
xu3_5 rfp rfn a3 b3 g3 vss bank_unit
xu3_6 rfp rfn a3 b3 g3 vss bank_unit
xu3_7 rfp rfn a3 b3 g3 vss bank_unit
* empties the floating nodes so the switch turns on
xpd3 a3 g3 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.30 ps=7.30
* wire estimate
cw_a3 a3 vss 16f
cw_b3 b3 vss 16f
cw_g3 g3 vss 24f

* bit 4
xu4_0 rfp rfn a4 b4 g4 vss bank_unit
xu4_1 rfp rfn a4 b4 g4 vss bank_unit
xu4_2 rfp rfn a4 b4 g4 vss bank_unit
xu4_3 rfp rfn a4 b4 g4 vss bank_unit
xu4_4 rfp rfn a4 b4 g4 vss bank_unit
xu4_5 rfp rfn a4 b4 g4 vss bank_unit
xu4_6 rfp rfn a4 b4 g4 vss bank_unit
xu4_7 rfp rfn a4 b4 g4 vss bank_unit
xu4_8 rfp rfn a4 b4 g4 vss bank_unit
xu4_9 rfp rfn a4 b4 g4 vss bank_unit
xu4_10 rfp rfn a4 b4 g4 vss bank_unit
xu4_11 rfp rfn a4 b4 g4 vss bank_unit
xu4_12 rfp rfn a4 b4 g4 vss bank_unit
xu4_13 rfp rfn a4 b4 g4 vss bank_unit
xu4_14 rfp rfn a4 b4 g4 vss bank_unit
xu4_15 rfp rfn a4 b4 g4 vss bank_unit
* empties the floating nodes so the switch turns on
xpd4 a4 g4 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
* wire estimate
cw_a4 a4 vss 32f
cw_b4 b4 vss 32f
cw_g4 g4 vss 48f

* wire estimate
cw_rfp rfp vss 30f
cw_rfn rfn vss 30f
.ends bank
