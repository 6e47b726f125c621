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

The cold tank was out of reach of any multiplier
   Even with cross-coupled gate drive, 0.1 V leaves little to multiply. A start-up
   varactor of native devices (gate on the tank, source and drain on a control node)
   adds about 1.6 pF across the tank at zero bias and drops once its control node is
   lifted after release, which raised the cold tank to 0.32 V at tt (0.42 V at ss_cold,
   0.23 V at ff_hot).

The bank's reset code over-tuned the cold tank
   With code 16 as the reset value, bit 4 began to close as vdda rose past 0.5 V while
   the varactor was still in, and vdda stalled near 0.50 V. The search now holds every
   bank bit open until the reset releases and loads code 16 at the first clock edge.

Native pump diodes need the longest channel
   A native of L = 0.5 um passes only 8 times more at Vgs = +0.1 V than at -0.1 V; at
   L = 0.9 um the ratio is 135. Every pump diode uses L = 0.9 um.

Boot switch stalled at ss_cold
   The depletion-native pull-up of the boot switch's gate stopped near 0.45 V from body
   effect, leaving vboot at 1.04 V and vdda at 0.60 V. A long pfet pull-up was added in
   parallel, the native pull-up shortened to L = 0.6 um and the switch widened.

Start-up hold overshoot
   At 1.5 V drive vboot reached 2.09 V at ss_cold within 20 ns, while small diodes that
   set the clamp's gate were still charging it. Wider diodes and a 3 pF hold give
   1.88 V. With the stronger ten-stage pump, diodes of L = 4 um let vboot reach 1.95 V at
   tt and ss_cold; two fingers of L = 2 um give 1.80 V at tt and 1.90 V at ss_cold.

A kick capacitor on the clamp gate held the clamp on
   A MIM from vboot to the shunt's gate kept the shunt on, because its 50 nA pull-down
   cannot discharge it, and clamped vboot near 0.82 V. It was removed.

Large varactor instances lose Q in the model
   One 4000 um varactor showed Q 11 biased where 200 um instances showed Q 210, because
   the model lumps substrate resistance per instance. The varactor is split into
   instances of 100 um. The depleted residual's loss follows the same rule: the same
   1800 um a side as three 600 um instances loses 3.5 uW at 0.45 V, as eighteen 100 um
   instances 0.74 uW (tt, xp at 0.6 V). The figure holds only if the layout gives every
   instance its own substrate tap ring.

A 287 ohm stand-in for the detuned tank was too pessimistic
   The first start-up bench fed the rectifier from 287 ohm, which limits the available
   power to about 4 uW at 0.1 V. With the real link the detuned tank is a stiff source:
   it still gives 0.085 V into 100 ohm (36 uW). The benches now drive the blocks through
   the link itself.

A start-up capacitance behind one control node was weak and lossy
   Four 600 um native varactors in series through a shared control node gave a step of
   only 0.70 pF with a residual Q of 70. Each group now reaches the far side of the tank
   through an 11 pF MIM, which gives 3.3 pF of step from six instances with a residual Q
   near 275 (tt). Lifting the control nodes also drags the tank's common mode, so the
   removal takes 5 to 9 pC from vboot.

The start-up capacitance follows its own corner, not the bank's
   The native varactor's capacitance moves against the MIM corner, so the step at the
   first edge is +0.43 bank units at tt but +3.69 at ss_cold and -2.61 at ff_hot. This is
   open.

A matched start-up capacitance over-tunes the cold tank
   With the start-up capacitance equal to the code-16 step, the bank's fixed part was
   about 1.9 pF too large and the cold tank sat near 0.15 V. The fixed part was cut from
   5.66 to 3.77 pF, which gives 0.41 V on the cold tank at tt.

A pump drive switch gated at vss conducted only on negative swings
   The native switches that cut the pump's drive after ready starved the pump at a cold
   start when their gates sat at vss (vdda 0.19 V at 3 us). Their gate now follows vboot,
   with a 1 pF kick MIM, because the native pull-up alone stalled at 0.42 V from body
   effect.

A native boot switch of L = 0.5 um passed current backwards
   It passed 22 uA from vdda into vboot at Vgs = 0 and Vsb = 1 V. At L = 0.9 um with its
   gate on the cut node it passed 72 nA at tt and 0.72 uA at ff_hot, because a native
   pull-up from vboot held the gate near vboot without carrier. The gate is now pumped from
   the pump's last node alone, and the switch passes 1 to 2 pA back at every clamp corner.

The eight-stage native pump does not reach the release in time
   With the cold tank at 0.41 V the pump brings a 10 pF hold against 1 Mohm to 0.80 V at
   2.8 us (tt), and tops out at 0.81 V. Against the 20 pF and 2 uA of its bench it does not
   reach 0.80 V at any corner, and from the worst cold tank it reaches 0.46 V at tt. A
   diode-connected native stage gains little because the device passes almost as much at
   Vgs = 0 in reverse as it does forward at the tank's amplitude. This is open and keeps
   the receiver's cold start from finishing. The ten-stage pump of 2 pF stages reaches
   0.80 V in 1.45 us at tt and 1.34 us at ff_hot, but only 0.63 V in 3 us at ss_cold. From
   the worst cold tank it tops out at 1.05 V at tt against run's 1.10 V, because vboot
   reaches the pump's open-circuit level with the clamp still off, and it is at 0.75 V
   (ff_hot) and 0.30 V (ss_cold) after 10 us. Twelve stages of 1.35 pF were slower than ten.

The pump's drive switches cost the cold start
   With the switches and MIMs that cut the pump's drive taken out, so that the pump's
   capacitors hang on the tank directly, the same block reached 0.80 V at 1.82 us against
   the bench's 20 pF and 2 uA, and at 1.13 us against 10 pF and 1 Mohm, topping out at 0.93
   and 1.07 V within 3 us (boot bench, nominal case only, tt). The drive cut is what keeps
   the pump's power after ready at 0.6 uW, so the cut needs a form that conducts at zero
   bias without a series native switch. With the drive's gate on its own node, switches of
   480 um (about 25 ohm at Vgs = 0), 24 pF drive MIMs, ten stages of 2 pF and the boot
   switch's gate pumped one stage above the pump, the cut block releases in 1.45 us at tt
   and 1.34 us at ff_hot and draws 1.6 to 1.9 uW after off. At ss_cold it reaches only
   0.63 V in 3 us, because the drive's gate and the pump both start slowly there. This is
   open at ss_cold.

A full pull-down on a pumped gate drains the off driver
   With the chain standing on off, a diode from the pump into gcut or gdrv and an lvt
   pull-down at off draw about 7 uA from off after ready and let vboot sag to 0.4 V, so
   xp sags with it and the residual's loss rises. gdrv has no diode, and gcut's pull-down
   is limited to about 50 nA by a native at Vgs = 0 in series.

A gate stage coupled from php lifts with php
   The MIM that pumps the boot switch's gate above p10 also carries php's DC lift at off,
   and gcut stayed above vboot, so 2.5 uA flowed back from vdda. gcut's kick MIM now hangs
   on gdrv, so grounding gdrv throws gcut down, and 36 to 55 nA flow back at 1.0 V.

Lifting xp from off burns power in the common-mode pair
   Native diodes from off raised xp to 0.8 V, but the lift couples into the tank through
   the 11 pF MIMs and the common-mode pair took 1.1 to 1.7 uW while the tank settled, more
   than the residual saved. They were not kept.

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

Bias below vss is needed at a cold start
   With the PMOS bias floored at 0 V the stack never started, because every PMOS gate
   must sit below vss before anything conducts. A small carrier detector on vdda pulls a
   kick node down when the carrier appears, and MIMs throw the PMOS bias nodes about
   0.5 V below vss. Two cross-coupled helper pumps then hold a rail above vrect and one
   below vss.

Gigaohm gate bias followed the common mode
   Back-to-back diode pairs let the gates follow the inputs' common-mode rise through
   their MIMs and stay off bias for milliseconds. MOS resistors of 50 to 500 kohm settle
   them in about 200 ns.

Bias feeds lifted floating rails
   Feeds of tens of nA from vdda lifted the stack's undriven rails at the operating point
   (v1 at 0.2 V, stack inverted). The feeds were cut to about 10 nA.

Upper stages had no headroom
   The NMOS bias of stages 3 and 4 sits above vdda, and stage 4 collapsed. A 0.5 pF MIM
   from each bias node to its stage's lower rail carries the offset up as the stack
   rises.

The start kick never fired when vdda rose under the carrier
   The carrier detector assumed vdda before the carrier. In the receiver the carrier
   comes first, so the detector's output stayed low while vdda ramped and the PMOS bias
   nodes never went below vss. The kick now follows vdda instead. A node that tracks
   vdda through a small MIM is discharged once the kick node is high, and the falling
   edge then throws the PMOS biases below vss. While the kick node rises, clamps gated by
   the same chain hold every PMOS bias at vss, so the plates store the full swing. The
   clamps' gate rests at vn1 afterwards, so they stay off with pb1 below vss.

The NMOS bias feeds are far too slow for a ramped vdda
   The 10 nA feeds (L = 20 um) must charge about 2.4 pF of gate coupling a stage, and nb1
   was at 0.28 V after 3 us. The rectifier's earlier bench passed only because its
   operating point settled the bias with vdda already up at time zero. A redesign with
   pushes from vdda's rise onto the bias nodes started in 1.6 to 2.3 us but reached only
   11% and collapsed with vdda at 1.2 V, so it was not adopted. Pfet boosts from vdda now
   charge each NMOS bias during the ramp, limited by its replica diode, and turn off at
   the kick. Only stages 1 and 2 get a push at the kick: the lower rails of stages 3 and 4
   rise by about as much afterwards, so a push there only holds their bias back, and what
   sets their bias is the charge on the bias node and gates before the kick.

A rectifier biased only from its own helper rails does not start
   With the stages biased from pumps above vrect and below vss and no vdda, the stack
   reached 1.5 mV at the levelling loop's first source level and 43 mV at 0.9, and the
   helper rails 0.03 and 0.30 V in 3 us (tt). A cross-coupled helper's gate drive is the
   tank's differential amplitude, about 0.34 to 0.5 V, which is near the lvt switch's
   threshold and far below pfet_01v8's, so it cannot pump the PMOS bias below vss within
   microseconds.

MOS gate resistors rectify the carrier
   A second pass at the pushed redesign (56 devices, 24 and 48 um switches, PMOS-gate
   resistors of L = 8 um) starts in 1.71 us at tt and 2.02 us at ss_cold, but gives 21.5%
   and 28.3% (tt, ss_cold) and a nominal-source rail of 0.61 and 0.39 V, and at ff_hot its
   rail is still falling at the end of the run (rectifier bench, schematic). A weakly
   driven NMOS gate resistor conducts more while the gate swings below its bias node, so
   it pumps the gate up (stage 1 sat at 0.72 V with nb1 at 0.42 V at tt), and the bias
   drifts with vdda, so at vdda 1.2 V it collapsed to 2%. It was not adopted, and this is
   the third recorded attempt at the rectifier's start. This is open.

The upper boosts drained their bias into vdda
   nb3 and nb4 end above vdda, so boost pfets gated at vdda passed 130 to 360 nA from them
   back into vdda after the start (split-supply copy of the rectifier bench, tt). Their
   gate is now driven from vrect. With no carrier, vrect is low and these boosts stay
   on, which is most of the 229 nA of idda_off_na at tt. A header gated like the lower boost
   cut that but halved their drive and cost 14 points of efficiency, so it was not kept.
   This is open.

The kick is late at ss_cold
   At 0 C and about 0.74 V the pfet_01v8 pull-ups are nearly off. Even at 200 um the kick
   node charges its 9.4 pF at about 1.2 V/us and falls only near 1.75 us, so vrect reaches
   90% 2.27 us after the carrier step (rectifier bench, ss_cold). At the nominal source
   arm, which is pulled down to vn1, dumped its charge into vn1 and lifted it to +0.18 V,
   so the kick fell only at 2.85 us and the rail was 0.41 V at the end of the run. A 1 pF
   hold on vn1 keeps it near vss and brings the rail to 0.84 V, still rising. A wider
   armb pull-up gained nothing. The kick plates also take about 7 pC from vdda, which in
   the receiver comes out of the vdda hold. Smaller kick plates with smaller PMOS
   couplings are the next step. This is open.

The kick driver leaks at ff_hot
   The 200 um pull-up of the kick node draws about 340 nA from vdda after the start at
   ff_hot, and the rectifier draws 474 nA from vdda in all (idda_on_na). At ff_hot the
   stack also starts before the kick, the upper boosts are then short of charge and nb4
   ends only 0.03 V above v3, which gives 29.1% against the 30% row. This is open.

The bias still moves with vdda
   With the ramp ending at 1.2 V instead of 0.80 V the rectifier starts in 1.31 us but
   gives 31.7% instead of 41.5% at tt (rectifier bench copy). The 10 nA feeds and the
   gate resistors are still driven from vdda. This is open.

The start kick's trip node climbs with each step of vdda
   With no carrier and the rail stepped from 1.0 to 1.53 V, 10 us a step (a hand run of
   the receiver's blocks with the search's outputs held as after ready, tt, 25 C), the
   rectifier's vdda pin drew 0.9 uA at a 1.30 V rail, 39.0 uA at 1.40 V and 52.7 uA at
   1.45 V. The node x that tracks vdda through its MIM is discharged only while the kick
   node is high, so each rise of vdda lifts it: 0.28 V at vdda 1.0 V, 0.58 V at 1.3 V.
   From the step to 1.4 V on, the kick rose only part-way (to 0.52, 0.60 and 0.87 V) and x
   came down only to 0.55, 0.54 and 0.44 V. At the 1.40 V rail (vdda 1.35 V) trip sat at
   1.0 V and arm and vn1 at 0.58 and 0.52 V: the kick's first inverters stayed half on. At
   1.53 V trip was high again and the current was 10.4 uA and falling. Not changed yet: x
   needs a path to vss once the kick has fired. This is open (rail_current).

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

The feed's comparator collapsed when vaux was low
   The first comparator compared a diode on vaux against a device on vdda, both with
   pfet thresholds near the supplies. At ss_cold with vaux at 0.6 V every node fell to
   about 0.09 V and the switch closed, passing 1.5 uA from vdda back into vaux. The
   comparator was turned round: a replica diode sits on vdda, and a common-gate device
   from vaux can only pull the switch's inverter input up, so every node rests in the open
   state when vaux is low (0.26 nA back at tt, 0.1 uA from vdda for the replica).

The feed's current source ran in triode
   A pfet mirror of L = 2 um gave only 1.6 uA with 0.2 V across it, because the pfet's
   threshold took all the headroom. A wide mirror in weak inversion gives 8 uA with 0.1 V
   across and 14 uA at most (tt).

A 150 mV connect window showed the comparator's offset
   A 94 fF kick capacitor for a 150 mV window attenuated the holds' signal to 0.78 and
   the latch then decided every 5 mV case for hold a, which shows a systematic offset of
   about 4 mV. The window stays at 50 mV, so connect ends by its 20-cycle watchdog. This
   is open.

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

The limiter's clamp rose with vdda
   The first limiter's sink gates sat on vdda, and in the receiver vdda follows vaux
   through the feed, so the clamp rose with it: 1.80, 1.97 and 2.04 V at 1 mA with vdda at
   1.0, 1.5 and 1.97 V (tt, a scratch copy of the limiter bench). Moving the sink gates to
   the stack's own node made the clamp independent of vdda but spread it from 1.37 V at
   ff_hot to 1.98 V at ss_cold. The limiter now leaves vdda unconnected and compares a
   long lvt diode stack against a pfet divider of vaux, both on a few nA, driving a
   narrow shunt without a Miller capacitor: 1.82, 1.77 and 1.71 V at 1 mA (tt, ss_cold,
   ff_hot), the same with vdda at the supply, at 0 V or tied to vaux, 6.1 nA at 1.3 V at
   ff_hot and a phase margin of at least 94 degrees.

Reset release set by the wrong devices
   Once the always-on pull-up was gone, the first reset's release was set mainly by its
   pfets and spanned 0.706 to 0.985 V over the corners. The second design compares the
   currents of two lvt diode stacks (a pair and a triple) through a mirror and a sink,
   with MIM dividers that move the stack nodes in their DC ratios during a ramp. It
   releases at 0.763, 0.830 and 0.851 V at tt, ss_cold and ff_hot on a 10 us ramp.

Reset release depends on the ramp
   The second reset releases about 0.1 V higher on a quasi-static ramp (0.862 V at tt)
   than on the 10 us ramp, and in the whole receiver, where the start-up rectifier's
   ramp flattens near the top, it released at 0.66 V. The ramp dividers, not the lvt
   stacks, set the release on a ramp. This is open.

No re-assert at tt and ss_cold
   Node a floats at vdda on a falling ramp, because the sink carries well under 1 nA near
   0.6 V and its cascode turns off. At ss_cold node a stays at or above vdda below 0.6 V even
   on a ramp of 100 us, so the failure is not only one of speed. A weak copy of the pair as a
   second pull-down on node a (two lvt devices of 8 um length) moved the release on the 10 us
   ramp from 0.77 to 1.00 V at tt, so it was not taken. This is open.

Release edge read as a glitch
   por_n rose over about 150 ns at the release, because node a crosses the first inverter
   slowly, and the bench reads por_n 50 ns before the release. It sat at 0.23 to 0.25 of vdda
   there at tt and ss_cold, with no glitch at a low supply. Four more inverter stages before
   por_n bring the figure to 0.052 to 0.057 at every corner. With a 0.15 um pfet in the last
   stage por_n followed vdda up from 0.3 V at ff_hot, so that pfet is 0.25 um long.

run rises too late at ss_cold
   The run detector shares the reset's pair and has its own triple of 0.3 um devices, which
   moves its rise less between the corners than the reset's 0.2 um triple. Its node a feeds a
   current-starved inverter (a clamp diode on node a, a sense device and a load copied from
   the mirror), so node a swings a few hundred millivolts instead of half of vdda, and run is
   held low while the reset is asserted. On the 10 us ramp run rises at 1.171, 1.322 and
   1.135 V and falls at 1.037, 1.242 and 1.027 V at tt, ss_cold and ff_hot. The rise at
   ss_cold misses the row, because near 1.2 V the comparator's currents there are a few nA and
   node a lags the ramp by about 100 mV. On a ramp of 140 us the same detector rises at 1.12,
   1.29 and 1.12 V. Smaller load on node a (a short clamp, a wider sense device) gave rises of
   1.08, 1.17 and 1.12 V on that ramp but lost the fall on the 10 us ramp at tt and ss_cold.
   This is open.

A DC-set release needs a flat reference that the device list does not allow here
   A detector that compares an lvt diode pair's current with the current of the kit's 5 V
   native device at Vgs = 0 released at 0.795, 0.845 and 0.801 V on the 10 us ramp, re-
   asserted 130 to 240 mV lower and gave run at 1.10 to 1.17 V rising and 1.03 to 1.09 V
   falling (schematic, tt, ss_cold and ff_hot), with 24 devices. The native is allowed in
   the start-up rectifier alone, so that design was not taken. Without a flat reference,
   lvt stacks in weak inversion moved the trip point by -67 mV at ss and +121 mV at ff.
   The reset keeps its ramp dividers. run has its own detector on the reset's pair (see
   run rises too late at ss_cold).

A DC-set release from lvt stacks alone cannot follow a 10 us ramp
   In weak inversion a comparison of two lvt stacks trips at a supply that moves with
   temperature, not with threshold voltage. A pair follows the ramp (7.43 nA on the 10 us
   ramp against 7.45 nA quasi-static at 0.8 V, tt), but its nodes sit near half of vdda and
   rise with it, so no pair against pair of L 0.15 to 16 um crossed at all three corners.
   A triple carries 27 pA at 0.8 V at ss_cold, about a seventh of what its node
   capacitance needs on the ramp, and widening it does not change that ratio. A pair
   against a triple through a pfet mirror (24 devices, no MIM) released at 0.94, 1.14 and
   0.68 V on the 10 us ramp and 0.70, 0.92 and 0.35 V quasi-static (tt, ss_cold, ff_hot),
   missing the locked release row, so it was not taken. Strong inversion would bring the
   threshold voltage in, but the smallest long device draws 0.77 to 1.03 uA at 0.8 V
   against the block's 100 nA. The reset keeps its present design, and every row that it
   misses stays listed.

Reset release moved with temperature
   The reset bench runs temperature only with the process corners, so typical silicon at 0 C
   and 70 C and slow silicon at 70 C were never simulated. There the second reset released at
   1.002 V (tt, 0 C), 0.538 V (tt, 70 C) and 0.572 V (ss, 70 C) on the 10 us ramp, and run never
   rose at 70 C. Both thresholds compared lvt stacks with each other, and in weak inversion such
   a comparison trips at a supply set by temperature, not by threshold voltage. The reset now
   compares a pfet_01v8 in weak inversion at vdda with a copy of an lvt triple's current. Over
   process the two thresholds move together, and the copy ratio was chosen where the trip does
   not move with temperature (dc sweeps of the whole reset of one sizing at five corners: 0.657
   to 0.693 V). The triple carries only picoamperes, so MIM dividers hold t1
   and t2 at its dc ratios on a ramp. The reset configuration now runs the bench at those
   corners. The release is 0.777 to 0.874 V on the 10 us ramp and 0.716 to 0.812 V
   quasi-static over tt, ss_cold, ff_hot and the four corners of the reset configuration.
   With an estimated 240 fF of the feed's gates on por_n and vdda from 10 ohm (copy of the bench
   at nine corners) the release comes 40 to 90 mV later, 0.817 to 0.940 V, because the last
   inverter's 0.25 um pfet charges that load slowly. A 2 um pfet there brought it to 0.802 to
   0.907 V but let por_n follow vdda to 0.16 of it at a low supply, so it was not taken. The
   receiver's startup_release row covers the loaded case.

The sinks' drains loaded node a through a cascode gated at vdda
   A copy of the reset bench at tt and 0 C, with node a, the cascode's source c and both
   comparator currents saved, showed the pfet's current passing the sinks' at 0.67 V while node
   a rose by only 80 mV as vdda went on to 0.80 V. The cascode, with its gate on vdda, sat in
   triode, so a and c moved together and the sinks' wide drains were on node a. Its gate now
   sits on t1, which holds c near 0.1 V, and with the same sizes the ramp release there moved
   from 0.862 to 0.834 V.

Node a rested at the first inverter's threshold
   In reset node a rests 0.1 to 0.35 V above vss, and with a 0.15 or 0.5 um nfet in the first
   inverter b sat at 0.2 to 0.4 V instead of vdda (copies of the bench at tt, 0 C and 25 C). A
   1 um nfet there puts the threshold above a's resting level, and b now follows vdda from
   about 0.65 V to the release.

Run detector attempts
   Four run detectors were tried to make run rise at 70 C, each with copies of the reset bench
   at nine corners. A copy of the reset's comparator on a scaled supply (its pfet gated from t2,
   its sinks from the bottom of a quad of lvt devices) trips in dc at 0.91 to 1.06 V, but the
   quad's bottom node sits near 0.2 V, where the sinks carry picoamperes, so the pfet's drain
   junction current on the ramp alone lifted node a and run rose with the release. With a clamp,
   a sense device and a mirrored load the comparison became one against the load: it rose at 1.01
   to 1.22 V, about 2.6 mV lower per kelvin, and at ff it fell at or above its rise. A
   pfet at vdda against a larger copy of t2 rose at 0.88 to 0.97 V, and above about 1.0 V its
   pfet leaves weak inversion, so with a larger copy it never rose at 70 C. A pfet added to the
   earlier run detector's pull-up gave a rise of 0.96 to 1.05 V, but no fall at seven of the nine
   corners, and took the reset's current at 1.0 V to 130 nA. run keeps the earlier detector, and
   its rise at 70 C is listed.

Sampler
-------

A greater-than sign in a control block is a redirection
   ngspice wrote a file named 0.5 and every check in the sampler bench failed. The bench
   uses gt, lt and ne.

SR latch loaded the comparator unequally
   A NAND latch loaded the two StrongARM outputs differently in its two states and
   favoured the previous decision by more than 5 mV. Equal inverters into a NOR latch
   replaced it.

Unequal kickback
   Only hold B's top plate went through a switch, so the latch's kickback landed
   unequally. Hold A got an equal switch, and both top plates are driven from vrect while
   strobe is high.

The latch fired before the top plates settled
   At 1.9 V the bootstrap needed about 4 ns, so the latch fired early. A wider follower
   and 5 to 7 ns of strobe delay fixed it.

Floating top plates drop when their switch opens
   The drop of about 70 mV let hold A leak up through its pfet reset switch at ff_hot,
   which gave two wrong decisions of eight there. The read nodes are now reset by nfets to
   vss and sit near two thirds of vdda, and a top plate opens only after its read node's
   charge is set, so its drop no longer reaches the decision.

Holds kept vrect against vdda, and the latch fired early above 1.1 V
   The sampler bench's supply cases (vdda 100 mV lower at the second sample, the trial
   150 mV below the best) gave 2, 5 and 4 wrong decisions of eight at tt, ss_cold and
   ff_hot, and top plates up to 69, 91 and 65 mV from vrect when the latch clock rose.
   Each hold's bottom plate was reset to vdda, so a hold kept vrect less vdda at its own
   sample, and the latch clock's delay chain (long-channel inverters near threshold) fell
   from 8.9 ns at 1.0 V to 1.7 ns at 1.6 V at tt. Each read node is now reset to vss and
   sits on a 1 pF shift cap whose far plate rises to vdda after the reset opens; the latch
   delay is a 52 fF node emptied by a 4 um long lvt nfet. A copy of the bench's cases with
   the holds, tops, shifts and resets saved showed two further faults, each mended:

   * With the top switch opening one gate after the reset, the shift lifted the floating
     top plate with it (0.3 to 1.15 V at 1.0 V), so the top had 0.85 V to return at the
     strobe. Each top switch now stays closed until a delayed copy of its sample falls.
   * In a vout sample the shift rose while top_b passed from the vout switch to the
     vrect switch, and top_b rose to 2.68 V with vrect at 1.9 V and vdda at 1.0 V. The
     shift now rises three gates after the reset opens, and its driver is 16 um wide so
     that it still settles within a few ns at ss and 0 C.

   With the new sampler the supply cases are judged right at all three corners and the
   top plates are within 4 mV of vrect when the latch clock starts to rise. The shift
   caps draw about 0.7 pC from vdda for each hold sample at 1.2 V (vdda ledger).

The vout window case 60 mV below a 1.9 V vrect
   Judged inside the 50 mV window at tt, ss_cold and ff_hot, by the earlier sampler (in
   the extended bench) and by the present one. The hold's step reaches the StrongARM
   scaled by a third, so the 10 mV beyond the window is about 3 mV there. This is open.

Whole receiver
--------------

A logic input resting at its threshold stalled the transient
   In the logic's ngspice view the inputs were read by an adc_bridge with no hysteresis.
   A node resting at half of vdda made the bridge toggle at every step and the transient
   stopped with a time step too small, at a clock edge. A hysteresis block of 10 mV now
   precedes each bridge.

The first reset released the search at once
   With the first reset, por_n sat at about 0.6 of vdda from the start, so the logic left
   reset at 0.2 us, closed bit 4 as vdda rose and stalled the start-up rectifier at
   0.55 V.

The start-up rectifier stalls in the receiver
   In its own bench the start-up rectifier reaches 0.80 V in 1.34 us at tt. In the whole
   receiver, with an ideal reset stand-in, vdda settled at 0.796 V and never released;
   with the second reset it released at 0.66 V and fell to 0.42 V once code 16 closed
   bit 4 with the varactor only partly biased. The main rectifier then never starts.
   This is open and keeps main_function_typical unmet.

The receiver's cold start stalls before the release
   A copy of the startup deck at tt, run to 7 us at 25 points a carrier period with vdda,
   vboot, vrect, por_n, run, startup_off, cal_en, the bit-4 gate and the tank saved, showed
   the tank at 0.30 to 0.35 V with the start-up capacitance in, vboot leading vdda by about
   0.2 V, and vdda rising slowly to 0.32, 0.49, 0.60, 0.68 and 0.77 V at 1, 2, 3, 4 and
   7 us against its 20 pF hold. por_n crossed half of vdda at 5.19 us with vdda at 0.733 V,
   so the release is far past its 1.5 us budget. vrect stayed below 0.06 V, because the main
   rectifier does not start with vdda rising under the carrier, so the feed from vaux never
   conducts and run can never be reached. startup_off, cal_en and the bank's gates stayed
   low, as they must while the search is held. run's detector rose above half of vdda from
   1.39 to 1.59 us with vdda near 0.43 V, a glitch like por_n's; the search ignores it
   before the release, and the startup bench counts run only after the release. This is
   open.

With the main rectifier started, vdda still stops below run
   A copy of the startup deck at tt with the main rectifier's bias pin tied to an ideal
   0.9 V rail (a diagnostic, not the design), run to 14 us at 25 points a carrier period
   with its nodes and the rectifiers' input power saved, showed what follows the
   rectifier's start. vrect rose to 0.88 V at 2 us and 1.02 V at 4 us with no load on it,
   while the tank stayed at 0.31 to 0.33 V differential at the cold tuning. The main
   rectifier drew about 20 uW at that idle point and the start-up rectifier 18 to 35 uW.
   vdda, fed by the start-up rectifier alone until the release, rose to 0.57 V at 3 us and
   0.72 V at 5.8 us, the reset released at about 8.5 us with vdda at 0.83 V, and the feed
   then held vdda at 0.82 V while vrect sagged to 0.94 V. run never rose, so the search
   never started. The start-up pump, measured alone with the tank forced to 0.32 V
   differential, drew 20 uW and gave 2.4 uA into 0.6 V (7%) and nothing into 1.0 V. Its
   diode-connected natives block only about a tenth of their forward current in reverse,
   so the chain stops near 1 V. Without its drive switches it gave 4.7 uA into 0.6 V and
   still nothing into 1.0 V. At the cold tuning neither source reaches run's 1.00 to
   1.20 V: vrect idles near 1.0 V and the feed needs about 60 mV of lead, and the pump
   stops below 1.0 V. This is open (design review, DR35).

A faster start-up pump starves the tank
   Two copies of the startup deck at tt were run to 10 us with work-in-progress versions of
   the blocks: a rectifier whose kick fires on vdda's level, first with the present
   start-up rectifier and then also with a ten-stage pump without drive switches. With the
   present pump vdda reached 0.60 V at 5 us, the kick fired near 6.2 us and vrect rose to
   0.83 V by 10 us. With the faster pump vdda reached 0.60 V at 1.5 us, but the pump drew
   40 to 64 uW, the tank fell from 0.31 to 0.25 V differential, vdda flattened at 0.63 to
   0.86 V, the reset released near 3.7 us and vrect reached only 0.64 V by 9 us. The old
   run detector then rose at 0.85 V, code 16 and the removal of the start-up capacitance
   took the tank to 0.10 V and vdda fell to 0.44 V. Both runs confirm DR35: at the nominal
   source the tank cannot carry the start-up pump and the rectifier to a vdda of 1.1 V.

run rises at the release in the receiver at tt
   With the reset's new run detector, the rectifier that kicks on vdda's level and the
   ten-stage start-up pump, the startup bench at tt stops at 4.0 us with a time step too
   small. A copy of its deck with vdda, vrect, por_n, run and the kick's nodes saved
   showed vdda at 0.71 V at 2 us, the kick falling near 1.9 us and vrect rising to 0.57 V
   by 2.5 us. The reset released near 2.5 us with vdda at 0.76 V, and run rose with it,
   far below its 1.17 V threshold on the bench's ramps. On the receiver's fast rise and
   plateau the run detector's ramp divider holds its triple's lower node under its DC
   level, so the pair's copy wins and only the reset held run low. The search then
   started at 0.76 V, the first edge took vdda and vboot down to 0.43 V, and the transient
   stopped at the clock edge at 4.0 us. With the reset's pfet comparator the startup bench
   at tt releases at 2.60 us with vdda at 0.846 V, run stays low, and the bench stops at
   4 us as it should with vdda at 1.04 V. The run detector is unchanged and the reset bench
   does not print run on its shaped rise, so the case stays listed (run_glitch).

The rail passes 1.95 V under overdrive at tt
   At 13 dB above the nominal source the receiver connects the chip at tt and ff_hot, but at
   tt vrect reaches 2.11 V, vdda 1.97 V and the rail 2.10 V against 1.95 V (overdrive bench,
   40 ps steps; 1.06 V at ff_hot). At ss_cold ready never rises. The limiter bench, run
   with vdda at the rail's levels, showed the cause: the limiter's clamp rose with vdda
   (see the limiter's note below). The limiter no longer uses vdda.

Under overdrive at tt the climb wanders to a far code
   With the limiter that ignores vdda, the overdrive bench reaches ready at ss_cold and
   ff_hot (rail at most 1.85 and 1.06 V), but not at tt. A copy of its deck at tt with the
   search's outputs, the codes, cmp and strobe saved showed the climb taking codes 24, 28,
   20, 26 and 27. The best hold was taken at code 16 with vrect clamped near 1.8 V and
   vdda near 1.7 V. Trials at codes 24, 28 and 27 dropped vrect to 1.23, 0.75 and 0.75 V,
   and vdda, which follows vaux through the feed, fell with it to 1.1 to 1.3 V. The
   comparator still judged those trials above the best, so the code moved to 27. Connect
   then began with vrect at 0.75 V, vdda fell to 0.85 V, run fell at 5.75 us and returned
   the search to its cold state, and run never rose again (vdda 0.87 V, vrect 0.85 V to
   12 us). The cause was the sampler's (Sampler, Holds kept vrect against vdda); with the
   present sampler the same bench connects at tt at 5.75 us.

The second reset released at once at ss_cold in the receiver
   On the start-up rectifier's fast first ramp the reset released 54 ns after the
   carrier step at ss_cold, where its own bench (10 us ramp) shows no glitch. This is
   open with the reset's ramp dependence.

The overdrive transient stops at ss_cold
   At 13 dB above the nominal source the ss_cold transient stops at 1.75 us with a time
   step too small at the tank's probe. At tt and ff_hot the same bench runs through and
   the receiver lifts vout to 1.76 V and 1.56 V. This is open.

Benches
-------

A bench capacitor behind the current probe
   The bank bench first counted its 2 pF stand-in for the rectifier as bank capacitance.
   The capacitor now sits in front of the probe.

Vectors made by let vanish after the next analysis
   The bank bench lost its per-code results between runs; it now loops with foreach and
   keeps values in set variables.

A coarse time step damps a detuned tank
   At 50 ps the boot bench's cold case gave a vdda 40% lower at 10 us than at 20 ps, so the
   boot and startup benches step at 20 ps (50 points a carrier period). The overdrive bench
   steps at 40 ps, since its figure is the clamps' level, and at 20 ps it takes about twice
   as long.

A time-out turns a figure into no figure
   Under load from other runs the receiver benches of the first clean-clone run were still
   going after 44 minutes, and the rectifier bench passed its 20-minute limit. A time-out
   voids every figure of the run, so the rows' outcome depended on the machine's load. The
   startup bench now stops 4 us after the carrier step unless run has risen after the
   release and the main rectifier has started, and the receiver and rectifier benches have
   limits of 110 and 60 minutes.
