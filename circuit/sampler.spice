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
* each hold keeps vrect against vss: its read node (hold_a, hold_b) is reset to vss while its
* top plate is on the sampled voltage, so a change of vdda between two samples does not enter
* the floating side of each hold is on the capm plate, which has the smaller parasitic
* 0.5 pF
xhold_a hold_a top_a sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
* 0.5 pF
xhold_b hold_b top_b sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* bottom-plate shift
* each read node also sits on a shift cap whose far plate is at vss while the read node resets
* and at vdda after, so both read nodes rest near two thirds of vdda, in the strongarm's input
* range, and any later change of vdda moves both equally
* 1.0 pF: with the 0.5 pF hold the read node rests near two thirds of vdda, and a step of vrect
* on the top plate reaches it scaled by about a third
xshift_a hold_a shift_a sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
* 1.0 pF
xshift_b hold_b shift_b sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* top plates
* both tops are driven through equal switches while the latch fires, so the kickback stays common mode
xfrom_vrect_a vrect top_a take_a_on take_a_late vdda vss sampler_switch
xfrom_vrect_b vrect top_b take_b_on take_b_late vdda vss sampler_switch
xfrom_vout vout top_b samp_vb vout_late vdda vss sampler_switch
* dummy for the vout switch on top_b
xdummy_top top_a vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* read-node resets to vss
* 1 um long, so a held read node leaks little
xreset_a hold_a reset_a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_b hold_b reset_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dummy for the window offset cap on hold b
xoffset_a hold_a vss sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55
* 25 fF; its fall after a vout sample lowers hold b by vdda / 20 referred to vrect, the 50 mV window at vdda = 1.0 V
xoffset_b hold_b window_kick sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55

* reset and shift control: hold a resets while samp_a is high, hold b while samp_b or samp_vb is high
xinv_a_p samp_a_b samp_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv_a_n samp_a_b samp_a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrst_a_p reset_a samp_a_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xrst_a_n reset_a samp_a_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnor_r_p1 nor_r_mid samp_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnor_r_p2 samp_any_b samp_vb nor_r_mid vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnor_r_n1 samp_any_b samp_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnor_r_n2 samp_any_b samp_vb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrst_b_p reset_b samp_any_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xrst_b_n reset_b samp_any_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* shift drivers rise three gates after the reset opens, once the top switch that holds the top
* plate through the shift is closed
xsd_a1_p reset_a_1 reset_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsd_a1_n reset_a_1 reset_a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsd_a2_p reset_a_2 reset_a_1 vdda vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xsd_a2_n reset_a_2 reset_a_1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xsd_b1_p reset_b_1 reset_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsd_b1_n reset_b_1 reset_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsd_b2_p reset_b_2 reset_b_1 vdda vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xsd_b2_n reset_b_2 reset_b_1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
* 16 um, settles the 1 pF shift within a few ns at 1.0 V at ss and 0 C
xsh_a_p shift_a reset_a_2 vdda vdda sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsh_a_n shift_a reset_a_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsh_b_p shift_b reset_b_2 vdda vdda sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsh_b_n shift_b reset_b_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* delayed copies of the samples: a weak first stage delays only the fall
xda1_p samp_a_1 samp_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xda1_n samp_a_1 samp_a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xda2_p samp_a_d samp_a_1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xda2_n samp_a_d samp_a_1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdb1_p samp_b_1 samp_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdb1_n samp_b_1 samp_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdb2_p samp_b_d samp_b_1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdb2_n samp_b_d samp_b_1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdv1_p samp_vb_1 samp_vb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdv1_n samp_vb_1 samp_vb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* window kick: high while hold b resets in a vout sample, falls as the shift rises after the reset has opened
xkick_p1 kick_mid shift_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xkick_p2 window_kick samp_vb_1 kick_mid vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xkick_n1 window_kick shift_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick_n2 window_kick samp_vb_1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* vrect top switches closed for their own sample, its delayed copy, or strobe, so a sampled top
* floats only after its shift has settled
xnor_a_p1 nor_a_m1 samp_a vdda vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnor_a_p2 nor_a_m2 samp_a_d nor_a_m1 vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnor_a_p3 take_a_off strobe nor_a_m2 vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnor_a_n1 take_a_off samp_a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnor_a_n2 take_a_off samp_a_d vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnor_a_n3 take_a_off strobe vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtake_a_p take_a_on take_a_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtake_a_n take_a_on take_a_off vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlate_a_p take_a_late take_a_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlate_a_n take_a_late take_a_on vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnor_b_p1 nor_b_m1 samp_b vdda vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnor_b_p2 nor_b_m2 samp_b_d nor_b_m1 vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnor_b_p3 take_b_off strobe nor_b_m2 vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnor_b_n1 take_b_off samp_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnor_b_n2 take_b_off samp_b_d vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnor_b_n3 take_b_off strobe vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtake_b_p take_b_on take_b_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtake_b_n take_b_on take_b_off vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlate_b_p take_b_late take_b_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlate_b_n take_b_late take_b_on vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* vout switch closed for samp_vb alone; it opens three gates after samp_vb falls, after the hold b reset
xinv_vb_p vout_off samp_vb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv_vb_n vout_off samp_vb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvon_p vout_on vout_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xvon_n vout_on vout_off vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlate_vb_p vout_late vout_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlate_vb_n vout_late vout_on vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* latch clock
* strobe rises as the trial's sample ends, so the latch waits for the trial's shift to settle
* through its top switch and for the other top plate to return to vrect; the delay is a
* precharged node emptied by a long lvt nfet, whose current grows with vdda as the switches' and
* shift drivers' conductance does, so it follows their settling over the search's vdda range
xdel1_p delay_1 strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* 4 um long; the latch clock starts to rise 16 ns after strobe at 1.0 V and 5.2 ns at 1.8 V at tt (sampler bench)
xdel1_n delay_1 strobe vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 52 fF
xdel_cap delay_1 vss sky130_fd_pr__cap_mim_m3_1 w=5.1 l=5.1
xdel2_p delay_2 delay_1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdel2_n delay_2 delay_1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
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
