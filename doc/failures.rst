Design failures
===============

Each note gives what failed, why, and what was changed. Figures are from schematic
simulations at the corner named.

Start-up rectifier
------------------

Threshold-voltage devices cannot start from the cold tank
   A ten-stage Dickson multiplier of nfet_01v8_lvt devices reached 0.13 uV after 2 us
   at 0.1 V differential (tt). At Vgs = 0 an nfet_01v8_lvt of 10 um passes about 6 pA,
   so every stage stays four decades below the current that the hold needs. The
   start-up rectifier was moved to the kit's native nfet_03v3_nvt.

Diode-connected native devices do not rectify at 0.1 V
   A ten-stage Dickson multiplier of diode-connected natives (W 0.42 um, L 0.8 um,
   50 fF pump capacitors) reached 12 mV after 2 us at tt. With a threshold near 0 V the
   device conducts almost as well with Vgs = 0 in reverse as with Vgs = 0.1 V forward
   (a ratio of about 5), so each stage gains little. Cross-coupled gate drive, which
   gives Vgs = -0.1 V in reverse (a ratio of about 57), replaced it.

A 287 ohm stand-in for the detuned tank was too pessimistic
   The first start-up bench fed the rectifier from 287 ohm, which limits the available
   power to about 4 uW at 0.1 V. With the real link the detuned tank is a stiff source:
   it still gives 0.085 V into 100 ohm (36 uW). The benches now drive the blocks through
   the link itself.

Main rectifier
--------------

A plain cross-coupled stage is dead at the tank's amplitude
   One stage gave 0.5 mV into 10 kohm at 0.4 V differential (0.1%), because the gate
   drive never reaches either threshold. The gates are now biased near threshold.

Bias taken from the rectifier's own stack settles at a low, lossy point
   Gate bias from rails two or three stages away, with two extra bias stages, gave 6%
   at tt (vrect 0.50 V into 40 kohm) and could not start from vrect = 0 V, because the
   bias grows only with the output it is meant to create.

One-way gate clamps latch a wrong level
   A single diode-connected clamp on each gate left the NMOS gate trough 0.35 V too high
   once the rails moved. Back-to-back diode-connected pairs hold the level both ways.

Wider PMOS switches lose efficiency
   Going from 40 um to 160 um cut the stage's efficiency from about 15% to 8%, because
   the reverse current grows with the gate bias faster than the forward current.

Shortest is not lowest
   nfet_01v8_lvt at L = 0.25 um passes 26 uA/um at Vgs = 0.7 V, against 4.8 uA/um at
   L = 0.15 um, so the rectifier's NMOS switches use L = 0.25 um.

Drivers and switches
--------------------

Level shifter undecided without vdda
   When vrect rose before vdda, the cross-coupled level shifter stayed undecided with the
   strong switch's gate at 81% of vrect, and the switch leaked 1.8 uA into the chip
   (71 mV on 40 kohm). A 53 fF MIM now holds the complementary node at vss at power-up,
   so the gate follows vrect (2 mV at tt).

Contention at 1.95 V
   The level shifter's cross-coupled PMOS at L = 0.5 um drew 34 uA at ff_hot. L = 2.5 um
   brings it to 7.8 uA. The predriver and input NMOS went from L = 1 um to 1.5 um
   (10.3 uA before).

Slow bank gate at ss_cold
   Bit 4's gate took 370 ns to rise at 0.9 V, about the whole settling window of a trial.
   Doubling its output PMOS brought it to 203 ns.

Power-on reset and limiter
--------------------------

Reset output rose at low supply
   por_n crossed half of vdda near 0.4 V, because below that supply the lvt devices'
   subthreshold current beats any pfet pull-up. A long-channel output inverter keeps
   por_n low from 0 V.

Spurious reset above the release
   At ss_cold an always-on weak pfet pull-up pulled por_n low again near 1.1 V, because
   its current grows with vdda faster than the detector's. It was removed.

Limiter clamped too high
   A pfet diode and three lvt diodes clamped at 2.2 V. A pfet diode and two wide lvt
   diodes with a mirror gain of 8 clamp at 1.81 V (tt, 1 mA).

Limiter loop ringing
   Without compensation the phase margin was 15 to 22 degrees, with the shunt's gate
   pole near crossover. A 1 pF Miller MIM from vaux to the shunt gate gives 94 degrees.

Benches
-------

A bench capacitor behind the current probe
   The bank bench first counted its 2 pF stand-in for the rectifier as bank capacitance.
   The capacitor now sits in front of the probe.

Vectors made by let vanish after the next analysis
   The bank bench lost its per-code results between runs; it now loops with foreach and
   keeps values in set variables.
