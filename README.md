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

RESULTS_TABLE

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

## Documents

- doc/design_review.rst: the review findings with their fixes and the runs that cover them.
- doc/failures.rst: the design failures met on the way, with cause and fix.
