* okatune_search through d_cosim under icarus; build the vvp with make first
.subckt okatune_search_cosim clk por_n run cmp code0 code1 code2 code3 code4 samp_a samp_b samp_vb
+ strobe cal_en soft_en load_en supply_en ready startup_off vdda vss

* inputs read against half of vdda; 10 mV of hysteresis keeps a node resting at the
* threshold from chattering, which stalls the transient
bhalf half vss v=0.5*v(vdda,vss)
aclk_in %vd(clk half) clk_clean okatune_threshold
apor_in %vd(por_n half) por_clean okatune_threshold
arun_in %vd(run half) run_clean okatune_threshold
acmp_in %vd(cmp half) cmp_clean okatune_threshold
.model okatune_threshold hyst(in_low=-0.005 in_high=0.005 hyst=0.01 out_lower_limit=0 out_upper_limit=1
+ input_domain=0.002 fraction=FALSE)
aread [clk_clean por_clean run_clean cmp_clean] [dclk dpor drun dcmp] okatune_read
.model okatune_read adc_bridge in_low=0.5 in_high=0.5 rise_delay=100p fall_delay=100p

alogic [dclk dpor drun dcmp] [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14] okatune_logic
.model okatune_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/okatune_search.vvp"]

* clock-to-output of a small cell at low supply
adrive [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14]
+ [c4 c3 c2 c1 c0 csa csb csvb cst ccal csoft cload csupply cready cstartup] okatune_drive
.model okatune_drive dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=2n t_fall=2n

* each output is a small cell's pull-up and pull-down of about 3 kohm on vdda
xo0 c0 code0 vdda vss okatune_cell_output
xo1 c1 code1 vdda vss okatune_cell_output
xo2 c2 code2 vdda vss okatune_cell_output
xo3 c3 code3 vdda vss okatune_cell_output
xo4 c4 code4 vdda vss okatune_cell_output
xo5 csa samp_a vdda vss okatune_cell_output
xo6 csb samp_b vdda vss okatune_cell_output
xo7 csvb samp_vb vdda vss okatune_cell_output
xo8 cst strobe vdda vss okatune_cell_output
xo9 ccal cal_en vdda vss okatune_cell_output
xo10 csoft soft_en vdda vss okatune_cell_output
xo11 cload load_en vdda vss okatune_cell_output
xo12 csupply supply_en vdda vss okatune_cell_output
xo13 cready ready vdda vss okatune_cell_output
xo14 cstartup startup_off vdda vss okatune_cell_output

* estimate of the logic's own supply current, which d_cosim does not simulate. Basis: 36
* sky130_fd_sc_hd__dfrtp_1 registers at 41 fJ of clock-pin internal energy a cycle each at
* 1.8 V, tt (12.7 fF equivalent), 30% more for the gates and data, 60 fF of clock wiring, so
* 0.65 pF switched at 8 MHz while run is high and ready low, and 15 fF of clock input always.
* Leakage from the same library is below 2 nA and is counted as 2 nA.
.param logic_c_switched = 0.65p
.param logic_c_input = 15f
.param logic_f_clock = 8meg
blogic vdda vss i = v(vdda, vss) * {logic_f_clock} * ({logic_c_input} + {logic_c_switched}
+ * 0.25 * (1 + tanh((v(run, vss) - v(half, vss)) / 0.02)) * (1 - tanh((v(ready, vss) - v(half, vss)) / 0.02)))
+ + 2n * v(vdda, vss) / (abs(v(vdda, vss)) + 0.05)
.ends okatune_search_cosim

.subckt okatune_cell_output control out vdda vss
sup out vdda control vss okatune_pull_up
sdown out vss vss control okatune_pull_down
cout out vss 2f
.model okatune_pull_up sw vt=0.5 vh=0 ron=3k roff=1g
.model okatune_pull_down sw vt=-0.5 vh=0 ron=3k roff=1g
.ends okatune_cell_output
