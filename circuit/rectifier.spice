* okatune rectifier, four cross-coupled stages stacked in dc

* nmos sit in deep n-well tied to vrect, body on source
* gate dc comes from rail rn (nmos) or rp (pmos) through back-to-back diode-connected lvt pairs

.subckt rectifier_stage a b lo hi rn rp
* switches
* 30 uA average at 0.8 v peak gate drive, l=0.25 has the lowest vth
xna a gna lo lo sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
* as xna
xnb b gnb lo lo sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
* wider ones lose more to reverse current than they gain
xpa a gpa hi hi sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
* as xpa
xpb b gpb hi hi sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* gate drive from the opposite input
* 0.39 pf, 10x the nmos gate
xcna b gna sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* as xcna
xcnb a gnb sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* 0.8 pf, 10x the pmos gate
xcpa b gpa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* as xcpa
xcpb a gpb sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* gate bias
* gigaohm pair, corner near 200 hz
xbna1 rn rn gna gna sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as xbna1
xbna2 gna gna rn rn sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as xbna1
xbnb1 rn rn gnb gnb sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as xbna1
xbnb2 gnb gnb rn rn sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as xbna1
xbpa1 rp rp gpa gpa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as xbna1
xbpa2 gpa gpa rp rp sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as xbna1
xbpb1 rp rp gpb gpb sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as xbna1
xbpb2 gpb gpb rp rp sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimate
cw_a a 0 10f
* wire estimate
cw_b b 0 10f
.ends rectifier_stage

.subckt rectifier_bias a b lo hi rn rp
* no load but leakage
xna a gna lo lo sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* as xna
xnb b gnb lo lo sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* no load but leakage
xpa a gpa hi hi sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as xpa
xpb b gpb hi hi sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 50 ff, 10x the gate
xcna b gna sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* as xcna
xcnb a gnb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* as xcna
xcpa b gpa sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* as xcna
xcpb a gpb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* gigaohm pair
xbna1 rn rn gna gna sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as xbna1
xbna2 gna gna rn rn sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as xbna1
xbnb1 rn rn gnb gnb sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as xbna1
xbnb2 gnb gnb rn rn sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as xbna1
xbpa1 rp rp gpa gpa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as xbna1
xbpa2 gpa gpa rp rp sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as xbna1
xbpb1 rp rp gpb gpb sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as xbna1
xbpb2 gpb gpb rp rp sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends rectifier_bias

.subckt rectifier rectp rectn vrect vss
* main stack
xs1 rectp rectn vss v1 v3 vbot rectifier_stage
xs2 a2 b2 v1 v2 vrect vbot rectifier_stage
xs3 a3 b3 v2 v3 vtop vss rectifier_stage
xs4 a4 b4 v3 vrect vtop v1 rectifier_stage

* stage coupling
* 1.8 pf, 10x the stage input
xca2 rectp a2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* as xca2
xcb2 rectn b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* as xca2
xca3 rectp a3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* as xca2
xcb3 rectn b3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* as xca2
xca4 rectp a4 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* as xca2
xcb4 rectn b4 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* rail holds
* 0.8 pf, ripple below 40 mv at 30 ua
xh1 v1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* as xh1
xh2 v2 v1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* as xh1
xh3 v3 v2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* as xh1
xh4 vrect v3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* gate bias rails beyond the stack, no load
* 0.13 pf, 10x the bias stage input
xat at rectp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* as xat
xbt bt rectn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xtop at bt vrect vtop vtop v2 rectifier_bias
* 0.2 pf hold
xht vtop vrect sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* as xat
xab ab rectp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* as xat
xbb bb rectn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xbot ab bb vbot vss v2 vbot rectifier_bias
* 0.2 pf hold
xhb vss vbot sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* wire estimate
cw_rectp rectp 0 20f
* wire estimate
cw_rectn rectn 0 20f
* wire estimate
cw_vrect vrect 0 10f
.ends rectifier
