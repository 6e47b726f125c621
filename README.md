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
                         |                                                     +--- supply switch --+
                         +--- start-up rectifier and varactor (boot) ---> boot switch ------------+--> vdda
                                                                                                  |
                      vdda powers: por (por_n), search logic, sampler, comparator, drivers
 clk, por_n, cmp ---> search logic ---> code, samp_a, samp_b, samp_vb, strobe, cal_en,
                                        soft_en, load_en, supply_en, ready
```

## Results

This is a first cut: every block is a schematic with junction areas and estimated wire
loads, nothing is drawn yet, and the whole receiver does not yet complete a cold start.
Every figure below comes from the schematic, from the CI run of `make check` on commit
b0f1918 (`signoff run signoff/okatune.toml`, corners tt, ss_cold and ff_hot, verdict
SIGNOFF OPEN); none comes from an extracted layout or from the model, which is not built
yet.
Open rows and their reasons are in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| main_function_typical | at least 0.9 V | 0.000 | | | open |
| main_function | at least 0.9 V | 0.000 | 0.000 | 0.001 | open |
| startup_time | at most 12 us | no rail in the 12.9 us run | no rail | no rail | open |
| rail_current | at most 4 uA | -0.02 | | | met only because the chip is never connected |
| overdrive | at most 1.95 V | 1.76 | run stopped at 1.75 us | 1.56 | open at ss_cold |
| efficiency | at least 22% | 0.0 | 0.0 | 0.0 | open (no rail, so no levelling) |
| por_release | 0.70 to 0.90 V | 0.763 | 0.830 | 0.851 | met |
| limiter_stability | at least 45 deg | 94.1 | 94.0 | 93.6 | met |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | | met (400 cases) |
| detuning, model_agreement | model | | | | model not built |
| logic_setup_slack, logic_hold_slack, logic_violations | flow | | | | flow not built |

The plan's block budgets are held as rows of the project's own:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| bank_unit_q | at least 30 | 49.3 | 41.2 | 55.5 | met |
| bank_off_ratio | at most 0.30 | 0.130 | 0.124 | 0.135 | met |
| bank_range_low (code 0) | at most 10.88 pF | | 10.30 | | met |
| bank_range_high (code 31) | at least 12.77 pF | | | 14.62 | met |
| rectifier_efficiency | at least 30% | 35.5 | 34.0 | 22.0 | open at ff_hot |
| rectifier_stage_conducts (0.4 V) | at most 3000 ohm | 1758 | 2629 | 1183 | met |
| boot_release | at most 2 us | 1.34 | 1.27 | no release | open at ff_hot |
| boot_clamp (0.45 V drive) | at most 1.95 V | 1.20 | 1.14 | 1.13 | met |
| strong_switch_drop | at most 5 mV | 2.44 | | | met |
| driver_shoot_through | at most 10 uA | 0.21 | 0.03 | 7.80 | met |
| limiter_clamp (1 mA) | at most 1.90 V | 1.810 | 1.891 | 1.839 | met |
| limiter_leakage (1.3 V) | at most 50 nA | 7.7 | 1.2 | 67.2 | open at ff_hot |
| sampler_errors | 0 | 0 | 0 | 2 | open at ff_hot |
| sampler_decision | at most 20 ns | 9.8 | 24.9 | 4.2 | open at ss_cold |

At the nominal source the cold start stops short: at tt the reset releases 1.85 us after
the carrier step with vdda at only 0.66 V, vdda then falls to 0.42 V once code 16 closes bank
bit 4, and the main rectifier never starts (vrect at most 13 mV). At ss_cold the reset
released 54 ns after the step, and at ff_hot vdda stays below 0.70 V. With the source 13 dB
higher (the overdrive bench) the same receiver gets through its cold start at tt and ff_hot
and lifts the chip's rail (vout up to 1.76 V and 1.56 V, vdda at most 1.74 V, the start-up
hold at most 1.40 V), so the reset, the search's sequence, the drivers and the switches work
together on transistors at that power. Whether the climb found the best code there was not
checked. The open work is the start-up at the nominal source.

The CI run that produced these figures took 29 minutes 39 seconds on 8 cores, with
229 CPU minutes in all, most of it in the nine whole-receiver transients (about 27 CPU
minutes each, against the plan's 12).


## Commands

The receiver's cold start at typical, with the bank's bench and the rest of one
configuration's benches available the same way:

    make rtl && signoff sim signoff/okatune.toml startup --corner tt

The tests, as CI runs them (every configuration in signoff/ whole, then the open items):

    make check

`signoff` is a tool that the project needs: it is installed on the chip machine, and it
judges what the project built against the locked limits in signoff/okatune.limits.toml.
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in signoff/pending, which `make check` prints.

## Blocks

| Block | File | Content |
|---|---|---|
| bank | circuit/bank.spice | fixed MIM and 31 floating units (MIM, nfet_01v8_lvt switch, MIM) in binary-weighted bits, with each bit's pull-ups and pull-down |
| rectifier | circuit/rectifier.spice | four cross-coupled stages, NMOS body tied to source in deep n-well, threshold-compensated gates |
| boot | circuit/boot.spice | start-up rectifier, start-up varactor, hold clamp and boot switch |
| limiter | circuit/limiter.spice | shunt NMOS on vaux driven by a threshold stack and one gain stage, Miller compensated |
| por | circuit/por.spice | threshold stack of long lvt devices with a starved output inverter |
| sampler | circuit/sampler.spice | two 0.5 pF holds, StrongARM latch and SR latch |
| power_switch | circuit/power_switch.spice | soft and strong switches, supply switch, calibration load |
| drivers | circuit/drivers.spice | bank gate drivers and level shifters for the switches on vrect |
| okatune | circuit/okatune.spice | top level with the storage and vdda hold |
| search | rtl/okatune_search.sv | reset, settle, step-halving climb, connect and clock gate; circuit/okatune_search_cosim.spice is its ngspice view through d_cosim under Icarus |

The start-up rectifier uses the kit's native device sky130_fd_pr__nfet_03v3_nvt in addition
to nfet_01v8_lvt, pfet_01v8 and cap_mim_m3_1, because nothing else conducts at the cold
tank's 0.1 V with every node at 0 V (a ten-stage lvt multiplier reached 0.13 uV after 2 us).

## Ports

| Port | Direction | Function |
|---|---|---|
| rfp, rfn | inout | coil terminals, with the bank across them |
| rectp, rectn | input | inputs of the rectifier and the start-up rectifier, strapped to rfp and rfn at integration |
| vrect | inout | rectifier output and storage node |
| vaux | supply | limiter, calibration load and supply switch, strapped to vrect at integration |
| vout | output | switched rail to the chip |
| clk | input | search clock, 8 MHz, 0 to 1.8 V |
| ready | output | high once the chip is connected |
| vss | ground | substrate and return |

## Departures from the plan

| Change | Reason |
|---|---|
| The start-up rectifier uses the kit's native nfet_03v3_nvt as pump diodes, boot switch and a start-up varactor | nfet_01v8_lvt and pfet_01v8 pass only pA at the cold tank's 0.1 V, and the varactor tunes the cold tank to about 0.3 V |
| The bank stays at code 0 until the reset releases, and the search loads code 16 at its first clock edge | closing bit 4 while vdda rises over-tunes the tank with the varactor still in |
| The rectifier has a vdda port and draws its gate bias from vdda | bias taken from its own stack settles at 6% and cannot start from vrect = 0 V |
| boot has a por_n port | the varactor is taken out only after release |
| About 330 MOS devices against 250 | the rectifier's bias network and the sampler's bootstrapped switches; a 13 us transient of the whole receiver takes about 27 CPU minutes at tt |

## Documents

The design review (each finding with its fix and the run that covers it) and the notes on
design failures (each with its cause and fix) are kept under doc/.
