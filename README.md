# Okatune

Okatune is a SKY130 wireless power receiver macro. A 990 MHz carrier picked up by an
external 2.2 nH coil is rectified into the chip's DC rail (0.9 to 1.95 V into 40 kohm).
At every cold wake-up a start-up rectifier powers the housekeeping, a search tunes a 5-bit
MIM bank for the highest rectified voltage while the chip is held off, and the chip is
then connected and the search's clock stopped.

```
 primary ~~ k=0.01 ~~ coil 2.2 nH, Q 21 (bench)
                         |
              rfp/rfn ---+--- bank (fixed MIM + 31 floating units) <--- drivers <--- code[4:0]
                         |
            rectp/rectn -+--- rectifier (4 cross-coupled stages) ---> vrect ---+--- storage
                         |                                                     +--- sampler + StrongARM ---> cmp
                         |                                                     +--- soft and strong switch ---> vout
                         |                             vaux (= vrect) ---------+--- limiter, calibration load
                         |                                                     +--- feed, supply switch -+
            bootp/bootn -+--- start-up rectifier and capacitance (boot) ---> boot switch ---------------+--> vdda
                                                                                                       |
                      vdda powers: por (por_n, run), search logic, sampler, comparator, drivers
 clk, por_n, run, cmp ---> search logic ---> code, samp_a, samp_b, samp_vb, strobe, cal_en,
                                             soft_en, load_en, supply_en, startup_off, ready
```

## Results

The receiver does not yet complete a cold start at the nominal source, so its main rows are
open. Every block is a schematic with junction areas and estimated wire loads; nothing is drawn
and the model is not built, so no figure comes from an extracted layout or the model. The
figures in the tables below come from the clean-clone run of `.ci/run` on commit 0c482b6
(`signoff run` of every configuration, corners tt, ss_cold and ff_hot, and the reset's own
corners), whose circuits and benches are those of this commit. Open rows and their reasons are
in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| main_function_typical, main_function | at least 0.9 V | no rail | no rail | no rail | open |
| startup_time | at most 12 us | no ready | no ready | no ready | open |
| rail_current, efficiency | at most 4 uA, at least 22% | not reached | not reached | not reached | open |
| startup_release, startup_release_time | 0.70 to 0.90 V, at most 1.5 us | 0.847 V at 2.63 us | no release (vdda at most 0.675 V) | 0.818 V at 2.09 us | open |
| highest vrect in the first 4 us | | 1.06 V | 0.025 V | 0.915 V | |
| overdrive | at most 1.95 V | 1.70 | no ready | 1.56 | open at ss_cold |

Without a release and run within 4 us the startup bench stops there and prints failing values
for every later figure, with the reason in its log. At tt and ff_hot the start-up rectifier
brings the reset to its release (2.63 and 2.09 us) and the main rectifier starts (vrect reaches
1.06 and 0.92 V within 4 us), but vdda stops at 1.04 and 1.03 V, below run's rise. At ss_cold
vdda stops at 0.675 V before the release. A diagnostic copy with the main rectifier's bias pin
on an ideal 0.9 V rail had shown the obstacle that remains once the blocks start in time: at
the cold tuning vrect idles near 1.02 V with the tank at 0.32 V differential, and neither the
feed nor the start-up pump lifts vdda to run (Design review, DR35). At 70 C on typical and slow
silicon run never rises (the reset's own configuration below), so the search never starts and
the chip is never connected at any source level. In a hand run of the overdrive bench on the
schematic at tt and 70 C (source 13 dB above nominal, 100 kohm on vout), run was high only for
23 ns at the release, ready never rose and vout stayed below 11 mV for 12 us, with vdda at 1.35
to 1.43 V.

The rail-current row is missed by the built blocks already, before any corner reaches ready. In
a hand run at tt and 25 C of this commit's schematic blocks, with the search's outputs held as
after ready (code 16, soft, load and supply switches on, start-up off), no carrier, the rail on
vrect and vaux stepped through 1.0, 1.2, 1.3, 1.4, 1.45 and 1.53 V for 10 us each and 40 kohm
on vout, the macro's own current from vaux at the end of each step was 0.17, 1.2, 3.3, 40.9,
57.7 and 22.6 uA. At 1.40 and 1.45 V the rectifier's vdda pin draws 39.0 and 52.7 uA of it,
with the start kick half on (Design failures, Main rectifier); at 1.53 V the reset draws 12.2
uA and the rectifier's vdda pin 10.4 uA, still falling when the run ends.

At 13 dB above the nominal source the receiver completes its cold start and connects the
chip at tt and 25 C (ready at 5.75 us, rail at most 1.70 V) and ff_hot (5.75 us, 1.56 V). At ss_cold
ready never rises, so the bench prints a failing value. vrect peaks at 2.05, 2.09 and 1.45 V
(tt, ss_cold, ff_hot) before the limiter's shunt turns on.

The plan's block budgets are held as rows of the project's own:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| por_release (locked) | 0.70 to 0.90 V | 0.836 | 0.838 | 0.806 | met |
| por_release_slow | 0.70 to 0.90 V | 0.773 | 0.791 | 0.773 | met |
| por_release_shaped | 0.70 to 0.90 V | 0.799 | 0.796 | 0.787 | met |
| por_glitch | at most 0.1 | 0.055 | 0.057 | 0.052 | met |
| por_reassert | at least 80 mV | no re-assert | no re-assert | 188 | open |
| run_rise | 1.00 to 1.20 V | 1.171 | 1.321 | 1.135 | open at ss_cold |
| run_fall | at least 0.95 V | 1.037 | 1.242 | 1.027 | met |
| por_current (vdda 1.0 V) | at most 100 nA | 93.5 | | | met |
| bank_unit_q, large signal | at least 30 | 49.3, 48.0 | 41.2, 40.0 | 55.5, 54.2 | met |
| bank_off_ratio, large signal | at most 0.30 | 0.152, 0.168 | 0.153, 0.160 | 0.144, 0.176 | met |
| bank_range_low, bank_range_high | 10.88 pF, 12.77 pF | | 9.02 | 13.49 | met |
| boot_release | at most 1.5 us | 1.448 | no release in 3 us | 1.337 | open at ss_cold |
| boot_cold_run | at most 40 us | stops at 1.05 V | stops at 0.30 V | stops at 0.75 V | open |
| boot_step | -2 to 2 units | 0.27 | 3.34 | -2.86 | open |
| boot_residual_q | at least 100 | 1198 | 1143 | 1080 | met |
| boot_power_off | at most 2 uW | 1.63 | 1.61 | 1.94 | met |
| boot_clamp (1.5 V drive) | at most 1.95 V | 1.80 | 1.90 | 1.68 | met |
| boot_reverse | at most 100 nA | 0.0012 | 0.0012 | 0.0019 | met |
| feed_current, feed_reverse | at least 5 uA, at most 100 nA | 23.3, 0.9 | 17.5, 2.3 | 30.4, -91 | met |
| soft_switch_current | at least 25 uA | | 26.4 | | met |
| strong_switch_drop | at most 5 mV | 2.44 | | | met |
| driver_shoot_through | at most 10 uA | 0.19 | 0.03 | 7.80 | met |
| limiter_clamp (1 mA) | at most 1.90 V | 1.820 | 1.773 | 1.706 | met |
| limiter_leakage (1.3 V) | at most 50 nA | 1.3 | 0.34 | 6.1 | met |
| limiter_stability (locked) | at least 45 deg | 96.7 | 106.0 | 94.2 | met |
| sampler_errors | 0 | 1 | 1 | 1 | open |
| sampler_decision | at most 20 ns | 17.5 | 28.9 | 10.8 | open at ss_cold |
| sampler_supply | 0 | 0 | 0 | 0 | met |
| sampler_settle | at most 4 mV | 2.0 | 1.5 | 2.2 | met |
| rectifier_stage_conducts (0.4 V) | at most 3000 ohm | 1758 | 2629 | 1183 | met |
| rectifier_start (locked) | at most 2.0 us | 1.80 | 2.27 | 1.73 | open at ss_cold |
| rectifier_efficiency (locked at 22% in the rectifier's own configuration) | at least 30% | 41.5 | 42.2 | 29.1 | open at ff_hot |
| rectifier_rail | at least 0.93 V | 1.030 | 0.838 | 0.948 | open at ss_cold |
| logic_bench, logic_reset (locked) | 0 failures, 0 unknown outputs | 0, 0 | | | met (400 cases) |

The reset's 93.5 nA is its current at a steady vdda of 1.0 V. Above that it rises steeply: in a
hand run of the reset's schematic alone at tt and 25 C with vdda held at each level, 0.92 uA at
1.2 V and 14.1 uA at 1.53 V.

The reset also has a configuration of its own, signoff/reset.toml, which runs its bench at
typical silicon at 0 C and 70 C, slow silicon at 70 C and fast silicon at 0 C. Its rows
(`signoff run signoff/reset.toml` on this commit):

| Row | Limit | tt, 0 C | tt, 70 C | ss, 70 C | ff, 0 C | Status |
|---|---|---|---|---|---|---|
| por_release | 0.70 to 0.90 V | 0.854 | 0.790 | 0.777 | 0.874 | met |
| run_rise | 1.00 to 1.20 V | 1.162 | never rises | never rises | 1.016 | open at 70 C |

The quasi-static release there is 0.800, 0.742, 0.716 and 0.812 V. The reset's release
compares a pfet_01v8 in weak inversion at vdda with a copy of an lvt triple's current, and
these two move together over process and temperature. The run detector is the earlier
comparison of two lvt stacks, which rises with temperature past 1.95 V at 70 C (Design
failures, Power-on reset and limiter).

Both planted faults (the reset's pull-up drawn ten times too wide and the search's one-sided
climb) were caught in the clean-clone run named below. A copy of this commit with the reset's
fault applied releases at 0.665 V at tt (reset bench, `signoff sim`), below the locked window.
The bank's coverage with a 3.3 pF stand-in for the rest of the tank is 21.0%, 28.0% and
12.9% at tt, ss_cold and ff_hot, against 8%.

The clean-clone run of `.ci/run` with an empty HOME on commit 0c482b6, whose circuits, benches
and configurations are those of this commit (later commits change only documents), took 1 hour
42 minutes 35 seconds on 8 cores and 586 CPU minutes (user and system time), against the
budgets of 30 minutes and 160 CPU minutes and CI's limit of 120 minutes. It ended SIGNOFF OPEN
on every configuration, with both planted faults caught. The three overdrive runs, each 12 us
of the whole receiver, took about 75 to 95 CPU minutes each and set the wall time. The startup
runs are short only because no corner reaches run: every one stops at 4 us, and a startup run
that goes on to ready and efficiency would take over an hour. On a 2-core machine the run would
take about five hours, beyond CI's limit. This is listed (cpu_budget).

## Commands

The receiver's cold start at typical, with the bank's bench and the rest of one
configuration's benches available the same way:

    make rtl && signoff sim signoff/okatune.toml startup --corner tt

The tests, as CI runs them (every configuration in signoff/ whole and side by side, then the
open items):

    make check

`signoff` is a tool that the project needs: it is installed on the chip machine, and it
judges what the project built against the locked limits in signoff/okatune.limits.toml,
signoff/rectifier.limits.toml and signoff/bank.limits.toml. signoff/reset.toml is not locked
and holds the reset's own corners and rows (Results).
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in signoff/pending, which `make check` prints.

## Blocks

| Block | File | Content |
|---|---|---|
| bank | circuit/bank.spice | fixed MIM and 31 floating units (MIM, nfet_01v8_lvt switch, MIM) in binary-weighted bits; an open unit's floating nodes rest at vss on the switch's junctions |
| rectifier | circuit/rectifier.spice | four cross-coupled stages, NMOS body tied to source in deep n-well, threshold-compensated gates; a kick that fires on vdda's level throws the PMOS biases below vss, and pfet boosts charge the NMOS biases during vdda's rise |
| boot | circuit/boot.spice | start-up capacitance removed by startup_off, ten-stage native pump whose drive switches follow vboot and are cut by off, hold clamp and one-way boot switch |
| limiter | circuit/limiter.spice | shunt NMOS on vaux switched by a comparator between a long lvt diode stack and a pfet divider of vaux; vdda is not used, so the clamp does not move when the supply switch joins vdda to vaux |
| por | circuit/por.spice | a pfet_01v8 in weak inversion at vdda against a copy of an lvt triple held at its dc ratios by MIM dividers, with switched hysteresis and six inverters to por_n; run from an lvt pair against its own triple with a starved inverter, held low while the reset is asserted |
| sampler | circuit/sampler.spice | two 0.5 pF holds whose read nodes are reset to vss and lifted by 1 pF shift caps, bootstrapped top switches, StrongARM latch with a delayed clock, SR latch |
| power_switch | circuit/power_switch.spice | soft and strong switches, supply switch, the one-way current-limited feed from vaux into vdda, calibration load |
| drivers | circuit/drivers.spice | bank gate drivers and level shifters for the switches on vrect |
| okatune | circuit/okatune.spice | top level with the 10 pF storage and the 20 pF vdda hold |
| search | rtl/okatune_search.sv | reset by por_n and (run or ready), clock held until run, settle, step-halving climb, connect with a 20-cycle watchdog and clock gate; circuit/okatune_search_cosim.spice is its ngspice view through d_cosim under Icarus, with a labelled estimate of the logic's supply current |

The start-up rectifier (boot) alone uses one device outside the specification's list, the
kit's native sky130_fd_pr__nfet_03v3_nvt, beside nfet_01v8_lvt, pfet_01v8 and cap_mim_m3_1.
No circuit of lvt and pfet devices alone conducts at the cold tank's 0.1 V with every node at
0 V: a ten-stage lvt multiplier reached 0.13 uV after 2 us. No native device sits in the bank,
rectifier, limiter, reset, sampler, drivers or power switch.

## Ports

| Port | Direction | Function |
|---|---|---|
| rfp, rfn | inout | coil terminals, with the bank across them |
| rectp, rectn | input | inputs of the rectifier, strapped to rfp and rfn at integration |
| bootp, bootn | input | inputs of the start-up rectifier, strapped to rfp and rfn at integration |
| vrect | inout | rectifier output and storage node |
| vaux | supply | limiter, calibration load, feed and supply switch, strapped to vrect at integration |
| vout | output | switched rail to the chip |
| clk | input | search clock, 8 MHz, 0 to 1.8 V |
| ready | output | high once the chip is connected |
| vss | ground | substrate and return |

## Departures from the plan

| Change | Reason |
|---|---|
| The reset's release is set by a pfet_01v8's threshold against an lvt triple, and MIM dividers hold the triple's ratios on a ramp | two lvt stacks alone trip at a supply that moves with temperature, and the lvt triple alone carries too little to follow a 10 us ramp (Design failures, Power-on reset and limiter) |
| Separate ports bootp and bootn for the start-up rectifier | the startup bench measures the power into the start-up rectifier after ready through its own 0 V probes |
| The calibration load is 40 kohm during the search, and the connect window is 50 mV, not 150 mV | a lighter load and the wider window are not built yet (doc/vdda_ledger.rst, doc/failures.rst) |
| The bank's fixed part is 3.77 pF, below the plan's 5.1 to 6.3 pF | the start-up capacitance's residual of 2.7 pF stays across the tank |
| The receiver benches step at 40 ps, 25 points a carrier period, against the plan's 50 | at 50 points a whole-receiver run takes about twice as long |
| 445 MOS devices in the receiver against 220 | the sampler's bootstrapped switches and its reset, shift and delay control, the rectifier's bias network and the skewed bank drivers; not reduced yet |

## Documents

The design review (each finding with its fix and the run that covers it), the notes on
design failures (each with its cause and fix) and the vdda ledger are kept under doc/.
