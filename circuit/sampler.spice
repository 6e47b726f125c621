.subckt sampler_switch in out on off vdda vss

* the gate rides at in + vdda, so every terminal pair stays within the larger of in and vdda.
* the nmos on the bottom node sit in deep n-well with the p-well on bottom to avoid body effect.
* 200 fF keeps the gate boost near 0.85 vdda
xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* about 1.5 kohm at 1.0 V, long for the lower threshold
xmain in gate out bottom sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lifts bottom to 1.9 V within 2 ns, long to cut leakage while off
xfollow in gate bottom bottom sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge while off
* minimum size, charges the boost cap within a few ns
xcharge top gate vdda top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum size, empties bottom
xempty bottom off vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak, loses to xstart at turn-on
xrelease kill gate vdda top sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* turn-on
* minimum size, top onto gate
xlift gate kill top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide enough to beat xrelease
xstart kill on bottom vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* keeps kill on bottom once bottom is above vdda - vt
xtrack kill gate bottom bottom sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* turn-off
* cascode holds the pull-down drain below vdda
xcascode gate vdda mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum size, empties gate in about 1 ns
xdrop mid off vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimate
cw_gate gate vss 3f
cw_bottom bottom vss 3f
cw_top top vss 2f
.ends sampler_switch

.subckt sampler vrect vout samp_a samp_b samp_vb strobe cmp vdda vss

* holds
* the floating side of each hold is on the capm plate, which has the smaller parasitic
* 0.5 pF
xhold_a hold_a top_a sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
* 0.5 pF
xhold_b hold_b top_b sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* top plates
* each top switch opens one gate later than its bottom-plate reset
* both tops are driven through equal switches while the latch fires, so the kickback stays common mode
xfrom_vrect_a vrect top_a take_a_on take_a_late vdda vss sampler_switch
xfrom_vrect_b vrect top_b take_b_on take_b_late vdda vss sampler_switch
xfrom_vout vout top_b samp_vb vout_late vdda vss sampler_switch
* top plate loads hold the floating tops near vrect when their switches open, so the holds stay near vdda
* 0.1 pF each, more slows the return to vrect at ss_cold
xload_a top_a vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xload_b top_b vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* dummy for the vout switch on top_b
xdummy_top top_a vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold a bottom-plate reset to vdda
* 1 kohm at 1.0 V, settles 0.5 pF in 125 ns at ss_cold
xreset_a hold_a samp_a_b vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dummy for the second switch on hold b
xdummy_a hold_a vdda vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dummy for the window offset cap on hold b
xoffset_a hold_a vss sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55

* hold b bottom-plate reset to vdda
* matches xreset_a
xreset_b hold_b samp_b_b vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matches xreset_a
xreset_vb hold_b vout_off vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 25 fF pulls hold b down by vdda / 20 after a vout sample, the 50 mV window at vdda = 1.0 V
xoffset_b hold_b window_kick sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55

* control inverters
xinv_a_p samp_a_b samp_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv_a_n samp_a_b samp_a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv_b_p samp_b_b samp_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv_b_n samp_b_b samp_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv_vb_p vout_off samp_vb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv_vb_n vout_off samp_vb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* second stage delays the kick until the hold b reset is open
xkick_p window_kick vout_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xkick_n window_kick vout_off vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlate_vb_p vout_late window_kick vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlate_vb_n vout_late window_kick vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* top switches closed for their own sample or strobe
xnor_a_p1 nor_a_mid samp_a vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnor_a_p2 take_a_off strobe nor_a_mid vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnor_a_n1 take_a_off samp_a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnor_a_n2 take_a_off strobe vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtake_a_p take_a_on take_a_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtake_a_n take_a_on take_a_off vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlate_a_p take_a_late take_a_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlate_a_n take_a_late take_a_on vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnor_b_p1 nor_b_mid samp_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnor_b_p2 take_b_off strobe nor_b_mid vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnor_b_n1 take_b_off samp_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnor_b_n2 take_b_off strobe vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtake_b_p take_b_on take_b_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtake_b_n take_b_on take_b_off vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlate_b_p take_b_late take_b_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlate_b_n take_b_late take_b_on vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* latch clock
* strobe is delayed by about 7 ns so that both top plates are back on vrect before the latch fires
* slow falling edge into a large gate
xdel1_p delay_1 strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdel1_n delay_1 strobe vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* about 15 fF of gate as the delay load
xdel2_p delay_2 delay_1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.7 ad=0.487 as=0.487 pd=3.94 ps=3.94
xdel2_n delay_2 delay_1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.7 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdel3_p delay_3 delay_2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdel3_n delay_3 delay_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdel4_p clock delay_3 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xdel4_n clock delay_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* strongarm, cmp = 1 when hold_a is above hold_b
* input pair at vdda common mode, sized for offset
xin_a side_a hold_a tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_b side_b hold_b tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 100 uA peak at vdda = 0.9 V
xtail tail clock vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross_na out_a out_b side_a vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcross_nb out_b out_a side_b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcross_pa out_a out_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcross_pb out_b out_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge
xpre_oa out_a clock vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpre_ob out_b clock vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpre_sa side_a clock vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpre_sb side_b clock vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output buffers give both strongarm outputs the same load whatever the latch holds
xbuf_a_p set out_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbuf_a_n set out_a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbuf_b_p clear out_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbuf_b_n clear out_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* nor latch
xq_p1 q_mid clear vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xq_p2 cmp cmp_b q_mid vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xq_n1 cmp clear vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xq_n2 cmp cmp_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqb_p1 qb_mid set vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xqb_p2 cmp_b cmp qb_mid vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xqb_n1 cmp_b set vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqb_n2 cmp_b cmp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire estimate
cw_hold_a hold_a vss 10f
cw_hold_b hold_b vss 10f
cw_top_a top_a vss 10f
cw_top_b top_b vss 10f
cw_clock clock vss 5f
cw_cmp cmp vss 3f
.ends sampler
