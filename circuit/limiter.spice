.subckt limiter vaux vdda vss
* vdda is left unconnected, so the clamp is the same before and after the supply switch joins it to vaux

* threshold stack
xs1 vaux vaux n1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2 n1 n1 n2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wider than the pull-down copy, which sets the trip
xs3 n2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pfet divider
* the lower pfet sits in its own well and is twice as long, so the upper one gets a little under half of vaux
xd1 m m vaux vaux sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2 vss vss m m sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* comparator
* pull-up copies the divider and pull-down copies the stack, and the two cross near 1.8 V
* the crossing falls about 5 mV/K at a fixed process, and only the process spread offsets it at ss_cold and ff_hot
xpu g m vaux vaux sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd g n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* shunt
* short and narrow to keep the gate charge small, because the comparator runs on a few na
xsh vaux g vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* no miller capacitor on g, because a rising vaux would couple g up and the pull-down of a few na would hold the shunt on
* wire estimate
cw_g g vss 5f
* wire estimate
cw_vaux vaux vss 20f

.ends limiter
