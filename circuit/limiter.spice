.subckt limiter vaux vdda vss

* threshold stack
* about 1 na at 1.3 v and 100 na near the clamp at tt
xpd n1 n1 vaux vaux sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1 n1 n1 n2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2 n2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gain stage
* mirror gain of 8 against the sink
xpm g n1 vaux vaux sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sink of a few hundred na, l of 40 um in two parts
xsk1 g vdda k vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsk2 k vdda vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* shunt
* 1 ma with g about 0.6 v above threshold, l of 1 um keeps off-state leakage low
xsh vaux g vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* miller cap across the shunt puts the dominant pole on g and moves the 10 pF pole above crossover
xcc vaux g sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* wire estimate
cw_g g vss 5f
* wire estimate
cw_vaux vaux vss 20f

.ends limiter
