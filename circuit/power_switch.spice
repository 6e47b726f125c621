.subckt power_switch vrect vout vaux vdda soft_gate load_gate supply_gate cal_g vss

* soft switch
* 30 uA saturated at 1.0 V source-gate, tt
xsoft vout soft_gate vrect vrect sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* strong switch
* 96 ohm at 1.0 V gate drive, tt
xstrong vout load_gate vrect vrect sky130_fd_pr__pfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58

* supply switch, back to back so that both body diodes point into mid
* 1.4 kohm each at 1.0 V gate drive, a few uA of housekeeping current
xsupa vaux supply_gate mid mid sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsupb vdda supply_gate mid mid sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* calibration load
* the diode-connected load sets the current from vaux alone, so vdda only drives the switch
* 25 uA at 1.0 V
xcalload vaux vaux calmid vss sky130_fd_pr__nfet_01v8_lvt w=1.62 l=2 ad=0.470 as=0.470 pd=3.82 ps=3.82
* 1 kohm at 0.8 V gate, ss_cold
xcalsw calmid cal_g vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimate
cw_soft soft_gate vss 5f
cw_load load_gate vss 10f
cw_supply supply_gate vss 5f
cw_mid mid vss 3f
.ends power_switch
