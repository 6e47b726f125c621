* okatune receiver top level; the leaf blocks and the logic's view are included by the deck

.subckt okatune rfp rfn rectp rectn bootp bootn vrect vaux vout clk ready vss

xbank rfp rfn g0 g1 g2 g3 g4 vss bank
xrectifier rectp rectn vrect vdda vss rectifier
xboot bootp bootn vdda startup_off supply_en vss boot
xlimiter vaux vdda vss limiter
xpor vdda por_n run vss por
xsampler vrect vout samp_a samp_b samp_vb strobe cmp vdda vss sampler
xdrivers code0 code1 code2 code3 code4 cal_en soft_en load_en supply_en g0 g1 g2 g3 g4
+ cal_g soft_gate load_gate supply_gate vrect vmax vdda vss drivers
xswitch vrect vout vaux vdda soft_gate load_gate supply_gate cal_g por_n vmax vss power_switch
xsearch clk por_n run cmp code0 code1 code2 code3 code4 samp_a samp_b samp_vb strobe
+ cal_en soft_en load_en supply_en ready startup_off vdda vss okatune_search_cosim

* storage on vrect, 10 pF in eight plates
xstore0 vrect vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xstore1 vrect vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xstore2 vrect vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xstore3 vrect vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xstore4 vrect vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xstore5 vrect vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xstore6 vrect vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xstore7 vrect vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* vdda hold, 20 pF in eight plates, sized by the vdda ledger
xhold0 vdda vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
xhold1 vdda vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
xhold2 vdda vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
xhold3 vdda vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
xhold4 vdda vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
xhold5 vdda vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
xhold6 vdda vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
xhold7 vdda vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4

* wire estimates of the long runs
cw_vrect vrect vss 50f
cw_vdda vdda vss 60f
cw_rfp rfp vss 30f
cw_rfn rfn vss 30f
.ends okatune
