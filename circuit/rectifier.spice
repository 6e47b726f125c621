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
* nmos bias fed from vdda, which is up before the carrier, and from vt1 once the stack is high
* pmos bias drained into a rail at least two stages lower, vn1 for the bottom two
xb1 vss v1 nb1 pb1 vdda vdda vn1 rectifier_bias
xb2 v1 v2 nb2 pb2 vdda vdda vn1 rectifier_bias
xb3 v2 v3 nb3 pb3 vt1 vdda vss rectifier_bias
xb4 v3 vrect nb4 pb4 vt1 vdda v1 rectifier_bias

* start kick
* pmos gate biases must sit below the rails they serve before the stack can rise, and no rail is below vss at start
* a carrier detector on vdda swings kick from vdda to vss, which throws every pmos bias node about 0.5 v negative
* 50 ff, ten times the detector gate
xdm rectp dg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* detector bias near 0.4 v, about 10 na without carrier and 0.2 ua with it
xdr dr dr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 10 na into the replica
xdf vdda vdda dr dr sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 100 kohm, corner far below the carrier
xdb dg vdda dr dr sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* same size as the replica
xdn det dg vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 40 na pull-up
xdp det vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* buffer, minimum input
xi1n det1 det vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as xi1n
xi1p det1 det vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42
* drives 9.4 pf of kick capacitors within some ns
xi2n kick det1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* as xi2n
xi2p kick det1 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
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

* wire estimate
cw_rectp rectp vss 20f
* wire estimate
cw_rectn rectn vss 20f
* wire estimate
cw_vrect vrect vss 10f
.ends rectifier
