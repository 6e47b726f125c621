* nmos sit in deep n-well with body on source, pmos body on source
* every switch gate is ac-coupled from the opposite input and held near threshold through a gate resistor

.subckt rectifier_stage a b lo hi nb pb vdda vss

* switches
* input near 900 ohm for four stages at -10 dbm, l=0.25 has the lowest vth
xna a gna lo lo sky130_fd_pr__nfet_01v8_lvt w=32 l=0.25 ad=9.28 as=9.28 pd=64.58 ps=64.58
* as xna
xnb b gnb lo lo sky130_fd_pr__nfet_01v8_lvt w=32 l=0.25 ad=9.28 as=9.28 pd=64.58 ps=64.58
* pmos is the weaker side, twice the nmos width
xpa a gpa hi hi sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
* as xpa
xpb b gpb hi hi sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58

* gate drive from the opposite input
* 0.92 pf, 10x the nmos gate
xcna b gna sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
* as xcna
xcnb a gnb sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
* 1.28 pf, 10x the pmos gate
xcpa b gpa sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3
* as xcpa
xcpb a gpb sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3

* gate resistors
* nmos ones gated from vdda serve the low nodes, pmos ones gated from vss the high nodes
* 300 kohm at 0.55 v gate drive, 50 kohm at 1 v
xsna gna vdda nb nb sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as xsna
xsnb gnb vdda nb nb sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as xsna
xspa gpa vdda pb pb sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as xsna
xspb gpb vdda pb pb sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 500 kohm at 0.7 v gate drive
xgna gna vss nb nb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as xgna
xgnb gnb vss nb nb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as xgna
xgpa gpa vss pb hi sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as xgna
xgpb gpb vss pb hi sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimate
cw_a a vss 10f
* wire estimate
cw_b b vss 10f
.ends rectifier_stage

.subckt rectifier_bias lo hi nb pb nfeed nstart psink

* nmos bias, replica diode on lo
* 0.43 v at 10 na, tracks the switch threshold
xrn nb nb lo lo sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 10 na with 0.5 v across
xfn nfeed nfeed nb nb sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as xfn, carries the bias while the helper rail is low
xsn nstart nstart nb nb sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.5 pf, carries nb along with lo while the stack rises
xcn nb lo sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* pmos bias, replica diode from hi
* 0.67 v at 10 na
xrp pb pb hi hi sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as xfn
xkp pb pb psink psink sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimate
cw_nb nb 0 2f
* wire estimate
cw_pb pb 0 2f
.ends rectifier_bias

.subckt rectifier_helper a b lo hi
* bias rail pump, directly cross-coupled
* the full differential swing drives each gate, so it runs from the first cycle
* 0.1 ua at 0.34 v, the rail it feeds holds only replica currents
xna a b lo lo sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
* as xna
xnb b a lo lo sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
* as xna, the pmos carries a quarter of the nmos current density
xpa a b hi hi sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
* as xpa
xpb b a hi hi sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
.ends rectifier_helper

.subckt rectifier rectp rectn vrect vdda vss

* main stack
xs1 rectp rectn vss v1 nb1 pb1 vdda vss rectifier_stage
xs2 a2 b2 v1 v2 nb2 pb2 vdda vss rectifier_stage
xs3 a3 b3 v2 v3 nb3 pb3 vdda vss rectifier_stage
xs4 a4 b4 v3 vrect nb4 pb4 vdda vss rectifier_stage

* gate biases
* nmos bias fed from vdda and from vt1 once the stack is high, and boosted at start
* pmos bias drained into a rail at least two stages lower, vn1 for the bottom two
xb1 vss v1 nb1 pb1 vdda vdda vn1 rectifier_bias
xb2 v1 v2 nb2 pb2 vdda vdda vn1 rectifier_bias
xb3 v2 v3 nb3 pb3 vt1 vdda vss rectifier_bias
xb4 v3 vrect nb4 pb4 vt1 vdda v1 rectifier_bias

* start kick
* every pmos bias must sit below vss before the stack can rise, and vdda comes up under the carrier
* kick follows vdda up while the clamps hold the pmos biases at vss, and falls once kick is high and vdda has stopped rising
* x follows vdda through its mim until kick is high enough to discharge it
xxc vdda x sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xxn x kick vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi0n trip x vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi0p trip x vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42
* arm rests at vn1 after the kick, so the clamps stay off once pb1 is below vss
xian arm trip vn1 vn1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 4 um, arm must rise with vdda near 0.7 v at ss_cold
xiap arm trip vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* drives the two push plates and the kick driver
xibn armb arm vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xibp armb arm vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 200 um, it charges the kick plates while vdda is still below the pfet threshold
xikn kick armb vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xikp kick armb vdda vdda sky130_fd_pr__pfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58

* pmos bias clamps
* they carry the kick plates' charge while kick rises
xcl1 pb1 arm vss pb1 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as xcl1
xcl2 pb2 arm vss pb2 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as xcl1
xcl3 pb3 arm vss pb3 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as xcl1
xcl4 pb4 arm vss pb4 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nmos bias boosts
* the 10 na feeds need about 20 us for a stage's gate coupling, these charge it in a few hundred ns while arm is high
* each replica diode limits its node, near 0.6 v at the kick
* the upper biases end above vdda, so their boosts are turned off from vrect, which would otherwise drain them into vdda
xihn armh arm vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xihp armh arm vrect vrect sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42
* 8 um, sized for vdda near 0.75 v at ss_cold
xbo1 nb1 armb vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* as xbo1
xbo2 nb2 armh vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* as xbo1
xbo3 nb3 armh vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* as xbo1
xbo4 nb4 armh vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 0.6 pf pushes, they make up for the fall of the inputs' common mode at the kick
* the upper stages get none, their lower rails rise by about as much afterwards and a push would only hold them back
xpu1 armb nb1 sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
* as xpu1
xpu2 armb nb2 sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3

* kick plates
* 3.1 pf in two plates, the bottom stages also lose the rise of the input common mode
xk1_1 kick pb1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* as xk1_1
xk1_2 kick pb1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* as xk1_1
xk2_1 kick pb2 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* as xk1_1
xk2_2 kick pb2 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* 1.6 pf, about half the gate capacitance behind each bias node
xk3 kick pb3 sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
* as xk3
xk4 kick pb4 sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3

* stage coupling
* two 1.46 pf plates, 2.9 pf in all, 10x the stage input
xca2_1 rectp a2 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* as xca2_1
xca2_2 rectp a2 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* as xca2_1
xcb2_1 rectn b2 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* as xca2_1
xcb2_2 rectn b2 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* as xca2_1
xca3_1 rectp a3 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* as xca2_1
xca3_2 rectp a3 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* as xca2_1
xcb3_1 rectn b3 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* as xca2_1
xcb3_2 rectn b3 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* as xca2_1
xca4_1 rectp a4 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* as xca2_1
xca4_2 rectp a4 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* as xca2_1
xcb4_1 rectn b4 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* as xca2_1
xcb4_2 rectn b4 sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* rail holds
* 0.8 pf, ripple below 40 mv at 30 ua
xh1 v1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* as xh1
xh2 v2 v1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* as xh1
xh3 v3 v2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* as xh1
xh4 vrect v3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* bias rails, one helper above vrect and one below vss
* 0.72 pf, 8x the helper input
xcta rectp at sky130_fd_pr__cap_mim_m3_1 w=19 l=19
* as xcta
xctb rectn bt sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xt at bt vrect vt1 rectifier_helper
* as xcta
xcna rectp an sky130_fd_pr__cap_mim_m3_1 w=19 l=19
* as xcta
xcnb rectn bn sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xn an bn vn1 vss rectifier_helper
* 1 pf, takes arm's charge at the kick without lifting vn1 above vss
xhn vn1 vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* wire estimate
cw_rectp rectp vss 20f
* wire estimate
cw_rectn rectn vss 20f
* wire estimate
cw_vrect vrect vss 10f
.ends rectifier
