.subckt power_switch vrect vout vaux vdda soft_gate load_gate supply_gate cal_g por_n vmax vss

* soft switch
* at least 25 uA at 1.0 V source-gate at ss_cold, about 40 uA at tt
xsoft vout soft_gate vrect vrect sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18

* strong switch
* 96 ohm at 1.0 V gate drive, tt
xstrong vout load_gate vrect vrect sky130_fd_pr__pfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58

* supply switch, back to back so that both body diodes point into mid
* 1.4 kohm each at 1.0 V gate drive, a few uA of housekeeping current
xsupa vaux supply_gate mid mid sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsupb vdda supply_gate mid mid sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* higher of vaux and vdda
* small, only wells, gates and leakage hang on vmax
xmaxa vmax vdda vaux vmax sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmaxb vmax vaux vdda vmax sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* feed from vaux into vdda
* runs from the reset's release until the strong switch closes, so that vdda reaches run on the
* main rectifier before the search starts. The switch is closed only while vaux is above vdda,
* and every node of the comparator rests in the open state when vaux is low.
* load_gate sits at vrect until ready and at vss after it
xfen fen load_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* current limit
* mirror input, about 1.6 uA at 1.0 V on por_n and 0.7 uA at 0.8 V, tt
xfdiode fbias fbias vaux vaux sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfbias fbias por_n fen vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wide, so it stays in weak inversion: about 8 uA with 0.1 V across and 14 uA at most, tt
xflimit flimit fbias vaux vaux sky130_fd_pr__pfet_01v8 w=128 l=0.5 ad=37.12 as=37.12 pd=256.58 ps=256.58

* one-way switch, its well on the higher rail so that neither junction conducts
xfswitch vdda fgate flimit vmax sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* comparator
* replica diode on vdda at half the sense current, so the switch closes only once vaux leads
* vdda by about 60 mV at tt
xfreplica freplica freplica vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfreplica_sink1 freplica por_n freplica_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfreplica_sink2 freplica_mid por_n fen vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* common gate from vaux; its sink holds fsense low whenever vaux is not above vdda
xfsense fsense freplica vaux vaux sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfsense_sink fsense por_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* inverter on the higher rail drives the switch
xfinvp fgate fsense vmax vmax sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfinvn fgate fsense vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* calibration load
* the diode-connected load sets the current from vaux alone, so vdda only drives the switch
* 25 uA at 1.0 V
xcalload vaux vaux calmid vss sky130_fd_pr__nfet_01v8_lvt w=1.62 l=2 ad=0.470 as=0.470 pd=3.82 ps=3.82
* 1 kohm at 0.8 V gate, ss_cold
xcalsw calmid cal_g vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
cw_soft soft_gate vss 5f
cw_load load_gate vss 10f
cw_supply supply_gate vss 5f
cw_mid mid vss 3f
cw_vmax vmax vss 5f
cw_fgate fgate vss 2f
cw_fsense fsense vss 2f
.ends power_switch
