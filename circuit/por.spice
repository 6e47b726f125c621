.subckt run_detector vdda run vss
* threshold stacks
* short channel, so the pair's higher threshold carries the process term
xfast1 vdda vdda f1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* equal to xfast1, f1 sits near half of vdda
xfast2 f1 f1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* wide, about 1 nA at release
xslow1 vdda vdda s1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as xslow1
xslow2 s1 s1 s2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as xslow1, mirror input of the sinks
xslow3 s2 s2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58


* pull-up from the pair
* two in series copy about half the pair current
xcopy1 p f1 q vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* same as xcopy1
xcopy2 q f1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum size keeps node p light
xmirror p p vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* twice xmirror
xsource a p vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* pull-down from the triple
* minimum size, keeps the wide sink drains off node a
xcascode a vdda c vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* about 4.3 times xslow3, sets run's rise
xsink c s2 vss vss sky130_fd_pr__nfet_01v8_lvt w=17 l=0.2 ad=4.93 as=4.93 pd=34.58 ps=34.58

* hysteresis
* minimum size switch, closed in reset
xswitch c b h vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* an eighth of xsink, so run falls only a little below its rise
xhyst h s2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output
* minimum size, light load on node a
xinv1p b a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum size
xinv1n b a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* longer pfet, so run stays low at a low supply
xinv2p run b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 1 um channel limits the crowbar current while b moves slowly
xinv2n run b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire estimates
cw_f1 f1 vss 1f
cw_s1 s1 vss 1f
cw_s2 s2 vss 1f
cw_p p vss 0.5f
cw_a a vss 1f
cw_c c vss 1f
cw_b b vss 1f
.ends run_detector

.subckt por vdda por_n run vss

* threshold stacks
* short channel, so the pair's higher threshold carries the process term
xfast1 vdda vdda f1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* equal to xfast1, f1 sits near half of vdda
xfast2 f1 f1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* wide, about 1 nA at release
xslow1 vdda vdda s1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as xslow1
xslow2 s1 s1 s2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as xslow1, mirror input of the sinks
xslow3 s2 s2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ramp dividers
* the stacks alone lag a 10 us ramp by over 100 mV, so these capacitors move f1, s1 and s2 in the dc ratios
* 160 fF, ratio set by f1 at 0.46 of vdda
xcapfast1 vdda f1 sky130_fd_pr__cap_mim_m3_1 w=10 l=8
* 184 fF
xcapfast2 f1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=9.2
* 146 fF, ratios set by s1 at 0.61 and s2 at 0.28 of vdda
xcapslow1 vdda s1 sky130_fd_pr__cap_mim_m3_1 w=10 l=7.3
* 168 fF
xcapslow2 s1 s2 sky130_fd_pr__cap_mim_m3_1 w=10 l=8.4
* 190 fF
xcapslow3 s2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=9.5

* pull-up from the pair
* two in series copy about half the pair current
xcopy1 p f1 q vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* same as xcopy1
xcopy2 q f1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum size keeps node p light
xmirror p p vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* twice xmirror
xsource a p vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* smallest capacitor, 2 fF
* node p lags a fast ramp more at ss than the comparator does, and this capacitor holds it back by the same measure
xcapmirror p vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* pull-down from the triple
* minimum size, keeps the wide sink drains off node a
xcascode a vdda c vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* about 1.6 times xslow3, sets the release
xsink c s2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.2 ad=1.81 as=1.81 pd=13.1 ps=13.1

* hysteresis
* minimum size switch, closed in reset
xswitch c b h vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* twice xsink, triples the pull-down in reset
xhyst h s2 vss vss sky130_fd_pr__nfet_01v8_lvt w=12.5 l=0.2 ad=3.63 as=3.63 pd=25.6 ps=25.6

* output
* minimum size, light load on node a
xinv1p b a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum size
xinv1n b a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* longer pfet, so por_n stays below half of vdda near 0.3 V at ff and 70 C
xinv2p por_n b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 1 um channel limits the crowbar current while b moves slowly
xinv2n por_n b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire estimates
cw_f1 f1 vss 1f
cw_s1 s1 vss 1f
cw_s2 s2 vss 1f
cw_p p vss 0.5f
cw_a a vss 1f
cw_c c vss 1f
cw_b b vss 1f

* run
xrun vdda run vss run_detector

.ends por
