.subckt por vdda por_n run vss

* reference triple
* long and narrow, a fraction of a nanoampere at the release; t2 sits at 0.28 of vdda at every corner
xtriple1 vdda vdda t1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtriple2 t1 t1 t2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtriple3 t2 t2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ramp divider
* the triple carries too little to follow a ramp, so these capacitors hold t1 and t2 at the
* triple's own dc ratios (0.613 and 0.280); the bottom one is about 24 fF short for the sink gates
* 740 fF
xcap1 vdda t1 sky130_fd_pr__cap_mim_m3_1 w=10 l=37.04
* 861 fF
xcap2 t1 t2 sky130_fd_pr__cap_mim_m3_1 w=10 l=43.05
* 1 pF
xcap3 t2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=50

* comparator
* the release is where this pfet's current, in weak inversion at vdda, overtakes the sinks' copy
* of the triple; its threshold and the lvt stack move together over process, and the ratio of
* the two is chosen where the release does not move with temperature
xpull a vss vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.85 ad=1.45 as=1.45 pd=10.58 ps=10.58
* gate on t1, not vdda, so c stays near 0.1 V while a rises and the sinks' wide drains stay off a
xcascode a t1 c vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a third of the pull-down, always on
xsink c t2 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* hysteresis
* closed in reset, so the pull-down is three times stronger until the release
xswitch c b h vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhyst h t2 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* output
* a rests at 0.1 to 0.2 V in reset; the long nfet puts the first threshold above it, so b
* follows vdda from about 0.65 V
xinv1p b a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv1n b a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* longer pfet, so x stays low near 0.3 V at ff and 70 C
xinv2p x b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 1 um channel limits the crowbar current while b moves slowly
xinv2n x b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* four more stages sharpen the release edge, which took about 150 ns from two
xinv3p y x vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv3n y x vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv4p z y vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv4n z y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv5p w z vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv5n w z vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* longer pfet, so por_n stays low at a low supply
* at l 0.15 por_n followed vdda up from 0.3 V at ff and 70 C
xinv6p por_n w vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv6n por_n w vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pair for run's pull-up
xfast1 vdda vdda f1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfast2 f1 f1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 160 and 184 fF, f1 at 0.46 of vdda on a ramp
xcapfast1 vdda f1 sky130_fd_pr__cap_mim_m3_1 w=10 l=8
xcapfast2 f1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=9.2

* wire estimates
cw_t1 t1 vss 1f
cw_t2 t2 vss 1f
cw_f1 f1 vss 1f
cw_a a vss 1f
cw_c c vss 1f
cw_h h vss 0.5f
cw_b b vss 1f
cw_x x vss 0.5f
cw_y y vss 0.5f
cw_z z vss 0.5f
cw_w w vss 0.5f

* run
xrun vdda f1 b run vss run_detector

.ends por

.subckt run_detector vdda f1 reset run vss

* triple
* longer than the reset's triple, so the rise moves less between ss and ff
xtriple1 vdda vdda t1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtriple2 t1 t1 t2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtriple3 t2 t2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ramp divider
* t1 and t2 sit at 0.617 and 0.283 of vdda near 1.1 V at every corner, and these capacitors hold that ratio on a ramp
* the bottom one is about 20 fF short of that ratio, which is the sinks' gate load on t2
xcaptriple1 vdda t1 sky130_fd_pr__cap_mim_m3_1 w=10 l=7.3
xcaptriple2 t1 t2 sky130_fd_pr__cap_mim_m3_1 w=10 l=8.4
xcaptriple3 t2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=9

* pull-up from the reset's pair
* two in series copy about 0.37 of the pair current
xcopy1 p f1 q vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcopy2 q f1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* longer channels, so the mirror's drain voltage moves its ratio less
xmirror p p vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsource a p vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* smallest capacitor, 2 fF
* the pfet gates load p towards vdda, and this load towards vss balances it on a ramp at tt
xcapmirror p vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* pull-down from the triple
xcascode a vdda c vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sets the fall
xsink c t2 vss vss sky130_fd_pr__nfet_01v8_lvt w=10.7 l=0.3 ad=3.1 as=3.1 pd=22 ps=22

* hysteresis
* closed while run is low
xswitch c b h vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.3 of xsink
xhyst h t2 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.3 ad=0.93 as=0.93 pd=7 ps=7

* current-starved inverter
* the clamp holds node a within a few hundred millivolts of vss, so a small net current moves it across
xclamp a a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* wide and short, so b falls once the pull-up leads by a small part of its current
xsense b a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* load equal to the mirror output
xstarve b p vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output
* run is held low while the reset is asserted, since b is not defined below about 0.6 V
xnorp1 m reset vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnorp2 run b m vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 1 um channel limits the crowbar current while b moves slowly
xnorn1 run b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* short, since a longer gate on the reset's b slowed its release on the shaped rise at ff
xnorn2 run reset vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire estimates
cw_t1 t1 vss 1f
cw_t2 t2 vss 1f
cw_p p vss 0.5f
cw_a a vss 1f
cw_c c vss 1f
cw_b b vss 1f
.ends run_detector
