vdda ledger
===========

vdda is the housekeeping rail. It powers the reset, the search logic, the sampler and the
bank drivers from the carrier step until ready, when the supply switch joins it to the chip's
rail. This ledger lists every load on vdda in that interval and every source that refills it,
and checks the hold against the worst climb. Figures are from schematic simulations at tt
unless a corner is named, and each names the bench that made it.

Sources
-------

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Source
     - Delivery
   * - Start-up rectifier through the boot switch
     - SOURCE_BOOT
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
   * - Reset
     - POR_CURRENT
     - por bench, idd_na
   * - Feed comparator and reference
     - about 0.3 uA from vdda
     - power_switch bench (feed_reverse_na case)
   * - Rectifier bias
     - RECT_CURRENT
     - rectifier bench
   * - Bank
     - none
     - The floating nodes of an open unit rest at vss on the switch's own junctions, so
       opening a bit draws no plate charge from vdda.

Charges over the worst climb
----------------------------

One bank unit's switch takes 0.156 pC to reach 1.1 V (a transient of one unit at tt). Over
every sequence of trial outcomes of the climb, the largest total charge for closing bits is
20.1 pC, for the codes 16, 24, 8, 20, 12, 18, 14, 17, 15 and back to 16, with at most 3.1 pC
in one step (code 8 to code 20). The first edge closes code 16 (2.5 pC). The sampler's strobes
take about 0.1 pC each, 30 strobes over a search. The start-up capacitance is removed at the
first edge with charge from vboot, not vdda (SOURCE_REMOVAL).

Hold inequality
---------------

The hold C must satisfy (h - 50 mV) C >= Q(first edge to ready) - Q(sources), where h is the
margin from vdda at the first edge to run's lower threshold. HOLD_CHECK
