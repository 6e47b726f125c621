.subckt drivers code0 code1 code2 code3 code4 cal_en soft_en load_en supply_en g0 g1 g2 g3 g4
+ cal_g soft_gate load_gate supply_gate vrect vmax vdda vss

* bank gates
* the two predrivers are skewed in opposite directions so that the output pair never
* conducts at once, which keeps the large output stages free of crossover current
* bit 0
* predriver a, fast rise, slow fall, 8 uA crossover at 1.95 V
xpa0 pg0 code0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna0 pg0 code0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* predriver b, slow rise, fast fall
xpb0 ng0 code0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb0 ng0 code0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.2 pF of switch gate, 0.84 um a unit for about 200 ns at 0.9 V, ss_cold
xpo0 g0 pg0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xno0 g0 ng0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 1
* predriver a, fast rise, slow fall, 8 uA crossover at 1.95 V
xpa1 pg1 code1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna1 pg1 code1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* predriver b, slow rise, fast fall
xpb1 ng1 code1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb1 ng1 code1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.4 pF of switch gate, 0.84 um a unit for about 200 ns at 0.9 V, ss_cold
xpo1 g1 pg1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xno1 g1 ng1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 2
* predriver a, fast rise, slow fall, 8 uA crossover at 1.95 V
xpa2 pg2 code2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna2 pg2 code2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* predriver b, slow rise, fast fall
xpb2 ng2 code2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb2 ng2 code2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.8 pF of switch gate, 0.84 um a unit for about 200 ns at 0.9 V, ss_cold
xpo2 g2 pg2 vdda vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.30 ps=7.30
xno2 g2 ng2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* bit 3
* predriver a, fast rise, slow fall, 8 uA crossover at 1.95 V
xpa3 pg3 code3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna3 pg3 code3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* predriver b, slow rise, fast fall
xpb3 ng3 code3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb3 ng3 code3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 1.6 pF of switch gate, 0.84 um a unit for about 200 ns at 0.9 V, ss_cold
xpo3 g3 pg3 vdda vdda sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
xno3 g3 ng3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* bit 4
* predriver a, fast rise, slow fall, 8 uA crossover at 1.95 V
xpa4 pg4 code4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna4 pg4 code4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* predriver b, slow rise, fast fall
xpb4 ng4 code4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb4 ng4 code4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 3.2 pF of switch gate, 0.84 um a unit for about 200 ns at 0.9 V, ss_cold
xpo4 g4 pg4 vdda vdda sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
xno4 g4 ng4 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.30 ps=7.30

* calibration gate
* long pull-downs keep the crossover near 5 uA at 1.95 V
xpc1 calb cal_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc1 calb cal_en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc2 cal_g calb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc2 cal_g calb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* soft switch gate
* input inverter, long pull-down for crossover
xpisoft soft_b soft_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnisoft soft_b soft_en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pull-downs overpower the cross pair at 0.8 V vdda
xnlsoft soft_gate soft_en vss vss sky130_fd_pr__nfet_01v8_lvt w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xnrsoft soft_x soft_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
* cross pair, 2.5 um long to hold contention under 10 uA at 1.95 V
xplsoft soft_gate soft_x vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprsoft soft_x soft_gate vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* holds soft_x low while vrect rises with vdda still absent, so the gate follows vrect
xcsoft soft_x vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* strong switch gate
* input inverter, long pull-down for crossover
xpiload load_b load_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xniload load_b load_en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pull-downs overpower the cross pair at 0.8 V vdda
xnlload load_gate load_en vss vss sky130_fd_pr__nfet_01v8_lvt w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xnrload load_x load_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
* cross pair, 2.5 um long to hold contention under 10 uA at 1.95 V
xplload load_gate load_x vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprload load_x load_gate vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* holds load_x low while vrect rises with vdda still absent, so the gate follows vrect
xcload load_x vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* supply switch gate
* input inverter, long pull-down for crossover
xpisupply supply_b supply_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnisupply supply_b supply_en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pull-downs overpower the cross pair at 0.8 V vdda
xnlsupply supply_gate supply_en vss vss sky130_fd_pr__nfet_01v8_lvt w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xnrsupply supply_x supply_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
* cross pair, 2.5 um long to hold contention under 10 uA at 1.95 V
xplsupply supply_gate supply_x vmax vmax sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprsupply supply_x supply_gate vmax vmax sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* holds supply_x low while vmax rises with vdda still absent, so the gate follows vmax
xcsupply supply_x vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends drivers
