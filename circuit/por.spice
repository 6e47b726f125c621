.subckt por vdda por_n vss

* threshold stack
xst1 vdda vdda s1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* second half of the long stack device
xst2 s1 vdda t vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* off device at 38 times the stack w/l, the ptat term
xlk t vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* limits t once the stack conducts
xcl t t vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* detector and pull-up
* small, so t sets the trip rather than the pull-up
xdet a t vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* reset-state pull-up, off after release
xpr a por_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output
* long devices keep por_n below half of vdda at low vdda
xinp por_n a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn por_n a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_t t vss 2f
cw_a a vss 2f

.ends por
