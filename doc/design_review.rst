Design review
=============

The plan was reviewed against the specification before design work, and a second
review of the plan added five cases. Each finding is listed with its severity, the fix
taken or the reason for none, and the test or run that covers it. Results are from
schematic simulations and name the run that produced them.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 32 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, present result
   * - DR1
     - Cold start: every bank switch is open, the tank is about 3 pF short and gives
       0.108 V differential at tt (link AC run), too little for the reset release.
     - serious
     - A start-up rectifier of native devices with a start-up varactor that tunes the
       cold tank until release. The bank stays at code 0 until release, so that the
       varactor alone tunes the tank.
     - startup bench at every corner (t_release_us); boot bench. The boot bench reaches 0.80 V in 1.34 us at tt and 1.27 us at ss_cold, and not within its 2.9 us run at ff_hot (listed). In the whole receiver at tt the reset releases at 1.95 us with vdda at only 0.66 V, and vdda then falls to 0.42 V (listed with main_function_typical).
   * - DR2
     - Connecting the chip collapses vrect.
     - serious
     - Current-limited soft switch (about 30 uA), strong switch only once the comparator
       finds vout within 50 mV of vrect, 32-cycle watchdog.
     - startup bench, vrect_min_v after release; power_switch bench (soft_ua,
       vrect_min_v). Not reached in the whole receiver, which does not connect yet. The power_switch bench gives a soft switch of 29.1 uA with vrect at 0.985 V or more at tt (0.997 V at ss_cold, 0.871 V at ff_hot).
   * - DR3
     - Rectifier transistors cannot conduct at the tank's amplitude (0.3 to 0.45 V
       differential against thresholds of 0.6 and 0.8 V).
     - serious
     - Gates driven through MIM from the opposite input and biased near threshold from a
       bias network fed by vdda, so the bias does not depend on the output it creates.
     - rectifier_stage bench (input resistance and efficiency against amplitude) and
       rectifier bench at the three corners. The four stages give 35.5%, 34.0% and 22.0% at tt, ss_cold and ff_hot with 913, 1238 and 711 ohm of input resistance (the 30% row is listed for ff_hot). One stage presents 1758, 2629 and 1183 ohm at 0.4 V.
   * - DR4
     - Power-on reset spread exceeds the 0.70 to 0.90 V window.
     - serious
     - A pfet_01v8 in weak inversion at vdda against a copy of an lvt triple, whose
       thresholds move together over process; the copy ratio is set where the release does
       not move with temperature. This departs from the plan's lvt-only stack.
     - por bench in the main configuration and in the reset configuration (por_release).
       Release at 0.836, 0.838 and 0.806 V at tt, ss_cold and ff_hot and 0.777 to 0.874 V at
       0 C and 70 C (met). A re-assert is found only at ff_hot and tt at 70 C (listed).
   * - DR5
     - Bank switch cannot give both a high Q and a small off state.
     - serious
     - Floating unit (MIM, switch, MIM) with shared bias devices for each bit, 0.25 pF
       units.
     - bank bench at the three corners: unit Q 49.3, 41.2 and 55.5 and off ratio 0.130,
       0.124 and 0.135 at tt, ss_cold and ff_hot (budgets 30 and 0.30).
   * - DR6
     - The search draws its supply from the node it measures.
     - serious
     - Housekeeping on vdda with its own 10 pF hold, fed by the start-up rectifier until
       the supply switch closes after ready.
     - startup bench at every corner. Not reached, see DR1.
   * - DR7
     - Rail below 0.9 V at ss_cold with the nominal source.
     - serious
     - Budgets for the rectifier at ss_cold and for the tank Q.
     - main_function row at ss_cold. Not met, main_function is listed.
   * - DR8
     - CPU time of CI far beyond 30 minutes.
     - serious
     - One efficiency run a corner with a levelling loop in the bench, faults aimed at
       short benches, at most 9 whole-receiver runs.
     - CPU time of the whole CI run: 29 minutes 39 seconds on 8 cores and 229 CPU
       minutes, with each whole-receiver transient near 27 CPU minutes against the
       budget of 12 (the receiver has about 330 MOS devices against 250, listed).
   * - DR9
     - Bank one step short at ff_hot with the coil at -8%.
     - moderate
     - Range re-budgeted with DR5.
     - bank bench: with 2.0 pF of other tank capacitance, code 0 gives 9.50 pF at
       ss_cold (at most 10.88) and code 31 gives 13.82 pF at ff_hot (at least 12.77).
   * - DR10
     - A short carrier gap keeps the old code.
     - moderate
     - None in the circuit, see case R5 below.
     - make target carrier-gap, not built yet (listed as pending).
   * - DR11
     - The logic runs below every characterised voltage.
     - moderate
     - Worst register path to be simulated in the cells' transistors at ss, 0 C and
       0.70 V.
     - not built yet (listed as pending, with the logic's flow).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 54

   * - Id
     - Case
     - Status
     - Result
   * - R1
     - The start-up rectifier cannot start from 0.12 V with thresholds near 0.43 V.
     - still open
     - Confirmed: an lvt-only ten-stage multiplier reached 0.13 uV after 2 us at
       0.1 V. The start-up rectifier uses the kit's native nfet_03v3_nvt, an added
       device recorded in the README. The block reaches 0.80 V in 1.34 us at tt in its own bench, but stalls in the whole receiver (listed with main_function_typical).
   * - R2
     - The search logic is released at a supply where its cells cannot run at 8 MHz.
     - not built yet
     - The logic's flow and the transistor-level path run at ss, 0 C and 0.70 V are not
       built yet. The rule is kept for them: the path must fit in half a clock period at
       the release voltage, or the search is held in reset until vdda reaches the
       voltage at which its timing is signed off.
   * - R3
     - The start-up rectifier's output is unclamped after the supply handover.
     - fixed, power open
     - The start-up hold has its own shunt clamp, and the startup and overdrive benches
       print its highest voltage (vboot_max_v). At 1.5 V of drive vboot peaks at 1.73, 1.88 and 1.50 V at tt, ss_cold and ff_hot, and sits at 1.20 V or less at 0.45 V. With the boot switch open the start-up rectifier still draws 32 uW at tt against the 2% budget (listed as boot_power).
   * - R4
     - PMOS sampler switches cannot sample the low vrect of a detuned start.
     - fixed, one window case open
     - The holds sample through NMOS switches whose gates are bootstrapped by MIM above the sampled voltage. The sampler bench makes no wrong decision over 0.3 to 1.9 V at any corner; the vout window case 60 mV below a 1.9 V vrect is judged inside the window at every corner (listed). The sampling error in the model's detuning sweep comes with the model.
   * - R5
     - A short carrier gap during the search leaves a wrong code that is never re-tuned.
     - still open
     - Not simulated yet. A carrier detector that resets the search on carrier loss,
       with benches of gaps during Settle, Climb, Connect and after ready, is listed as
       pending.

Findings of the review of the first transistor cut and the start-up plan
------------------------------------------------------------------------

The first cut's cold start was run again with its nodes saved, and the plan was reviewed
three more times (DR12 to DR34). The start-up is now planned as invariants, and the pieces
below were built against them. The whole receiver does not yet complete a cold start: the
start-up rectifier does not bring vdda to the release fast enough, and the main rectifier
does not start with vdda rising under the carrier. Block results come from the clean-clone run of `.ci/run` on commit abf1106 and receiver results from `signoff sim` runs of the present commit, as the README's results table says.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 32 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, present result
   * - DR12
     - The start-up rectifier cannot lift vdda past 0.66 V against vdda's load in reset.
     - serious
     - vdda ledger (doc/vdda_ledger.rst) with the reset-state loads; the boot bench loads
       vdda with 20 pF and 2 uA. The bank's floating nodes no longer have pull-ups on
       vdda.
     - boot bench (boot_release): 1.448 us at tt and 1.337 us at ff_hot, met; no release within its 3 us at ss_cold, not met. In the receiver the reset releases at 2.22 us at ff_hot and near 2.5 us at tt, and not within 4 us at ss_cold.
   * - DR13
     - The housekeeping does not work at the release voltage.
     - serious
     - A second threshold, run, holds the search's clock; the search's reset is por_n and
       (run or ready). Replaced in level by DR29.
     - logic bench (run held low, run lost during the search, run ignored after ready):
       met. por bench (run_rise, run_fall, run_hysteresis): run falls at 1.037, 1.242 and 1.027 V with 134, 80 and 108 mV of hysteresis, met; run rises at 1.171, 1.322 and 1.135 V at tt, ss_cold and ff_hot, not met at ss_cold.
   * - DR14
     - The tank's tuning is not held across the release.
     - serious
     - The start-up capacitance is removed by the search output startup_off in the same
       edge that closes code 16, with its charge drawn from vboot. The bank's fixed part
       was cut to 3.77 pF so that code 16 tunes the nominal coil beside the new residual.
     - boot_clamp bench (boot_step): 0.27 units at tt, met there; 3.34 and -2.86 units at ss_cold and ff_hot, not met.
   * - DR15
     - The reset's release depends on the supply's rise, and it does not re-assert.
     - serious
     - MIM dividers hold the triple at its own dc ratios on a ramp, so the ramp and the dc
       release differ only by the comparator's lag. No re-assert mechanism yet.
     - por bench (por_release_slow, por_release_shaped, por_reassert, por_glitch):
       quasi-static release 0.773, 0.791 and 0.773 V at tt, ss_cold and ff_hot (met); no
       re-assert at tt and ss_cold (listed).
   * - DR16
     - The start-up rectifier keeps drawing power after ready.
     - serious
     - off removes the pump's drive through native switches behind MIMs and stands the
       pump's chain on off.
     - boot_clamp bench (boot_power_off) 1.61 to 1.94 uW, met; startup (startup_boot_power) not
       reached.
   * - DR17
     - CI does not fit a 2-core machine.
     - serious
     - Efficiency from the startup bench with a levelling loop; the efficiency bench is
       gone; receiver benches at 25 points a carrier period; the startup bench stops 4 us
       after the carrier step when run has not risen.
     - CPU time in the README: about 330 CPU minutes, not met.
   * - DR18
     - The rectifier's input resistance is far above the plan's.
     - moderate
     - Not resized yet. The rectifier bench ramps vdda under the carrier, and the rectifier
       now starts there at every corner.
     - rectifier bench: p 4.1 to 4.6 (rin_ohm 1189 to 1325), above the plan's 1.5 to 2.5;
       eta_pct 41.5, 42.2 and 29.1% (tt, ss_cold, ff_hot); t_start_us 1.80, 2.27 and 1.73.
   * - DR19
     - Native devices outside the specification's device list.
     - moderate
     - nfet_03v3_nvt in the start-up rectifier alone, listed in the README.
     - README's device note.
   * - DR20
     - The search logic's supply current is not represented.
     - moderate
     - A labelled estimate in the logic's ngspice view loads vdda: 0.65 pF switched at
       8 MHz while run is high and ready low, from the kit's Liberty.
     - startup (vdda_min_search_v): not reached.
   * - DR21
     - The start-up capacitance's residual loads the tank after release.
     - serious
     - Varactor groups coupled through 11 pF MIMs keep the residual's Q high.
     - boot_clamp bench (boot_residual_q): 1080 to 1198, met.
   * - DR22
     - A run that never reached ready still prints a passing rail current.
     - moderate
     - The startup bench prints the rail, rail current, connect time, start-up power and
       efficiency only from a run that reached ready and a 0.9 V rail within 12 us, and
       otherwise values that fail their rows, with the reason in the log.
     - startup at every corner: met, the bench prints failing values at every corner, where no run reaches ready.
   * - DR23
     - run sits above the start-up hold's clamp.
     - serious
     - vboot's clamp is set near 1.6 V and keeps only its 1.95 V ceiling under overdrive
       (DR29). It is a diode stack driving a shunt, not a reference with gain.
     - boot_clamp bench (boot_clamp): 1.68 to 1.90 V at 1.5 V drive, met.
   * - DR24
     - The vdda ledger cannot close with the first cut's bank bias and hold.
     - serious
     - Opening a bit draws no plate charge: the floating nodes rest at vss on the
       switch's own junctions. The hold is 20 pF and the boot switch is one-way.
     - bank bench (bank_off_ratio_large, bank_unit_q_large): met at every corner;
       ledger in doc/vdda_ledger.rst.
   * - DR25
     - The connect criterion cannot be met, so connect always ends by its watchdog.
     - serious
     - Watchdog cut to 20 cycles. The 150 mV window is not built: a 94 fF kick showed
       the comparator's systematic offset, so the window stays at 50 mV.
     - logic bench (watchdog): met. startup (startup_connect): not reached.
   * - DR26
     - With the coil at +8% or -8% the cold tank cannot reach run.
     - serious
     - The start-up capacitance matches code 16 at tt; the boot bench has the worst cold
       tank as a case.
     - boot bench (boot_cold_run): not met, vdda stops at 1.05 V at tt from the worst cold tank.
   * - DR27
     - A carrier gap or brown-out during the search freezes it.
     - serious
     - The search's reset is por_n and (run or ready).
     - logic bench (run lost during the search restarts it cold): met. The carrier-gap
       target is not built yet.
   * - DR28
     - ff_hot was missing from the efficiency and rail budgets.
     - moderate
     - rectifier_rail row (0.93 V at the nominal source) at every corner.
     - rectifier bench: not met.
   * - DR29
     - run at 1.35 V is out of reach of both supplies at start-up.
     - serious
     - run rises between 1.00 and 1.20 V; a feed from vaux into vdda, enabled by por_n
       and closed only while vaux leads vdda, lifts vdda from the release to run.
     - power_switch bench (feed_current, feed_reverse): met at every corner. startup
       (startup_run_time): not reached.
   * - DR30
     - With the coil at +8% or -8%, only the start-up rectifier can reach run.
     - serious
     - As DR26.
     - boot bench (boot_cold_run): not met.
   * - DR31
     - Neither way of feeding vdda during the search closes its ledger.
     - serious
     - The feed is current-limited and one-way; the ledger in doc/vdda_ledger.rst shows
       that the hold alone does not close it.
     - ledger; startup (vdda_min_search_v): not reached.
   * - DR32
     - The supply switch cannot close between the release and run.
     - serious
     - The feed has its own control: enabled by por_n, opened by the strong switch's gate
       after ready, and closed only while vaux leads vdda by about 60 mV.
     - power_switch bench (feed_reverse): at most 2.3 nA back into vaux, met.
   * - DR33
     - The cycle counts overrun 12 us at ss_cold and ff_hot.
     - serious
     - The budget counts the search from the first edge; run within 2.6 us at tt and
       3.6 us at the other corners.
     - startup (startup_run_time_typical, startup_run_time): not reached.
   * - DR34
     - Connect at ss_cold, the removal's charge, the rectifier's start order, a mid-climb
       gap.
     - moderate
     - Soft switch widened to 2.8 um; removal charge from vboot in the ledger; rectifier
       bench ramps vdda under the carrier; the carrier detector is not built.
     - power_switch bench (soft_switch_current at ss_cold): 26.4 uA, met.

Findings of the receiver's diagnostic runs
------------------------------------------

A copy of the startup deck at tt with the main rectifier's bias pin on an ideal 0.9 V rail
showed what follows the rectifier's start (doc/failures.rst, Whole receiver). The case is
the plan's, so it is kept here with its numbers until the plan is changed and reviewed.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 32 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, present result
   * - DR35
     - At the cold tuning and the nominal source the tank holds only 0.32 V differential,
       the idle main rectifier gives about 1.02 V and the start-up pump nothing above
       1.0 V, so neither the feed (about 60 mV of lead) nor the pump lifts vdda to run's
       1.00 to 1.20 V, and the search never starts.
     - serious
     - None yet. Options: a start-up pump whose switches are driven by the opposite
       phase rather than diode-connected, so that it holds vdda above 1.15 V with several
       microamperes at 0.32 V differential; a small rectifier stage above vrect that
       feeds vdda; less loss in the start-up path at the cold tuning.
     - startup (startup_run_time): not reached.
   * - DR36
     - Typical silicon at 0 C and 70 C and slow at 70 C: release 1.00 to 0.54 V, run
       never rose at 70 C.
     - serious
     - New release comparator (DR4); run unchanged.
     - reset configuration: release met, run open.
   * - DR37
     - Holds kept vrect less vdda; above 1.1 V the latch fired before the tops returned;
       the overdrive climb wandered.
     - serious
     - Read nodes reset to vss on shift caps; latch delay follows the switches over vdda.
     - sampler bench (sampler_supply, sampler_settle): met.
   * - DR38
     - With no carrier and the rail at 1.40 to 1.45 V, the rectifier's start kick sits half
       on and the blocks draw 41 to 58 uA from vaux, against 4 uA.
     - serious
     - None yet: the kick's trip node needs a path to vss once the kick has fired.
     - hand run at tt, 25 C (README, Results): open (rail_current).
