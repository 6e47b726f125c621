vdda ledger
===========

vdda is the housekeeping rail. It powers the reset, the search logic, the sampler and the
bank drivers from the carrier step until ready, when the supply switch joins it to the chip's
rail. This ledger lists every load on vdda in that interval and every source that refills it,
and checks the hold against the worst climb. Figures are from schematic simulations at tt
unless a corner is named, and each names the bench that made it. The ledger does not close
yet, as the last section shows.

Sources
-------

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Source
     - Delivery
   * - Start-up rectifier through the boot switch
     - About 0.1 uA into vdda held at 1.0 V and nothing at 1.1 V with the tank at 0.45 V
       differential, and nothing at 0.35 V (boot_clamp deck, changed by hand to hold vdda).
       It is credited with nothing during the search.
   * - Feed from vaux
     - Current-limited one-way switch, enabled by por_n and closed only while vaux leads
       vdda by about 60 mV. 10.8 uA at vaux 1.2 V and vdda 1.0 V, 8.3 uA at ss_cold and
       13.5 uA at ff_hot; no current back into vaux (power_switch bench, feed_ua and
       feed_reverse_na).
   * - Supply switch
     - Joins vdda to vaux after ready; 1.4 kohm a side at 1.0 V of gate drive.

Steady loads
------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Load
     - Current
     - Basis
   * - Search logic, clocked (run high, ready low)
     - 5.7 uA at 1.1 V
     - Labelled estimate in the logic's ngspice view: 36 dfrtp_1 registers at 41 fJ of
       clock-pin internal energy a cycle at 1.8 V, tt, 30% more for gates and data and
       60 fF of clock wiring, 0.65 pF switched at 8 MHz
   * - Search logic, held (run low or ready high)
     - 0.13 uA at 1.1 V
     - Clock input only, 15 fF at 8 MHz, plus 2 nA of leakage
   * - Reset, with run's detector
     - 0.09 uA at 1.0 V, tt
     - por bench, idd_na
   * - Feed comparator and reference
     - about 0.3 uA from vdda
     - power_switch bench (feed_reverse_na case)
   * - Rectifier bias and kick
     - 229 nA before the carrier at tt, 13 nA at ss_cold and 3.4 uA at ff_hot; about 24 nA
       returned into vdda once started at tt, 474 nA drawn at ff_hot
     - rectifier bench, idda_off_na and idda_on_na. The boosts of stages 3 and 4 stay on
       while vrect is low, and the kick's 200 um pull-up leaks at ff_hot
   * - Bank
     - none
     - The floating nodes of an open unit rest at vss on the switch's own junctions, so
       opening a bit draws no plate charge from vdda.

Charges over the worst climb
----------------------------

One bank unit's switch takes 0.156 pC to reach 1.1 V (a transient of one unit at tt). Over
every sequence of trial outcomes of the climb, the largest total charge for closing bits is
20.1 pC, for the codes 16, 24, 8, 20, 12, 18, 14, 17, 15 and back to 16, with at most 3.1 pC
in one step (code 8 to code 20). The first edge closes code 16 (2.5 pC). The sampler takes
about 0.7 pC for each hold sample at 1.2 V, almost all of it to lift a hold's 1 pF shift cap
(the charge of one sample and one strobe from a transient of the sampler at tt), so 6 pC for
the settle sample and eight trials and 14 pC for ten connect cycles, which sample both
holds. The start-up capacitance is removed at the
first edge with charge from vboot, not vdda: 7.0 pC in 49 ns, which takes vboot from 0.97 to
0.76 V (boot_clamp bench at tt). The rectifier's kick plates take about 7 pC from vdda while vdda
rises, before the release (an estimate from the kick's 9.4 pF of plates charged to about 0.75 V), so
the hold gives it up while the start-up rectifier is still charging it, before the search.

Hold inequality
---------------

The hold C must satisfy (h - 50 mV) C >= Q(first edge to ready) - Q(sources), where h is the
margin from vdda at the first edge to run's lower threshold. Over the worst climb the
charges are 20.1 pC for the bank's gates, 44 pC for the logic's estimate (5.7 uA for
7.75 us), 20 pC for the sampler and 3.4 pC for the steady loads, 88 pC in all. With the 40 kohm
calibration load vrect sits near 1.0 V at tt, below vdda, so the feed delivers nothing
during the search and the start-up rectifier delivers nothing at 1.0 V. The 20 pF hold would
need h of 4.5 V, so the inequality fails by a factor of more than ten.

Two changes would close it, and neither is built yet. A lighter calibration load keeps vrect
about 0.1 V above vdda, so that the feed carries the logic's steady current (it gives 8 uA
with 0.1 V across it at tt) at a load that does not depend on the trial's code. The bank's
gate charge, the one charge that does depend on the code, can be drawn from vboot through
drivers on the higher of vboot and vdda, once the start-up rectifier can supply the 2.6 uA
that the gates need on average over a climb; the present one cannot.
