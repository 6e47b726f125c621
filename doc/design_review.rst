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
     - startup bench at every corner (t_release_us); boot bench. RESULT_DR1
   * - DR2
     - Connecting the chip collapses vrect.
     - serious
     - Current-limited soft switch (about 30 uA), strong switch only once the comparator
       finds vout within 50 mV of vrect, 32-cycle watchdog.
     - startup bench, vrect_min_v after release; power_switch bench (soft_ua,
       vrect_min_v). RESULT_DR2
   * - DR3
     - Rectifier transistors cannot conduct at the tank's amplitude (0.3 to 0.45 V
       differential against thresholds of 0.6 and 0.8 V).
     - serious
     - Gates driven through MIM from the opposite input and biased near threshold from a
       bias network fed by vdda, so the bias does not depend on the output it creates.
     - rectifier_stage bench (input resistance and efficiency against amplitude) and
       rectifier bench at the three corners. RESULT_DR3
   * - DR4
     - Power-on reset spread exceeds the 0.70 to 0.90 V window.
     - serious
     - Stack of long lvt devices, no pfet_01v8 setting the threshold.
     - por bench at every corner (por_release row). RESULT_DR4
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
     - startup bench at every corner. RESULT_DR6
   * - DR7
     - Rail below 0.9 V at ss_cold with the nominal source.
     - serious
     - Budgets for the rectifier at ss_cold and for the tank Q.
     - main_function row at ss_cold. RESULT_DR7
   * - DR8
     - CPU time of CI far beyond 30 minutes.
     - serious
     - One efficiency run a corner with a levelling loop in the bench, faults aimed at
       short benches, at most 9 whole-receiver runs.
     - CPU time of the whole CI run, recorded in the README. RESULT_DR8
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
     - RESULT_R1_STATUS
     - Confirmed: an lvt-only ten-stage multiplier reached 0.13 uV after 2 us at
       0.1 V. The start-up rectifier uses the kit's native nfet_03v3_nvt, an added
       device recorded in the README. RESULT_R1
   * - R2
     - The search logic is released at a supply where its cells cannot run at 8 MHz.
     - not built yet
     - The logic's flow and the transistor-level path run at ss, 0 C and 0.70 V are not
       built yet. The rule is kept for them: the path must fit in half a clock period at
       the release voltage, or the search is held in reset until vdda reaches the
       voltage at which its timing is signed off.
   * - R3
     - The start-up rectifier's output is unclamped after the supply handover.
     - RESULT_R3_STATUS
     - The start-up hold has its own shunt clamp, and the startup and overdrive benches
       print its highest voltage (vboot_max_v). RESULT_R3
   * - R4
     - PMOS sampler switches cannot sample the low vrect of a detuned start.
     - RESULT_R4_STATUS
     - RESULT_R4
   * - R5
     - A short carrier gap during the search leaves a wrong code that is never re-tuned.
     - still open
     - Not simulated yet. A carrier detector that resets the search on carrier loss,
       with benches of gaps during Settle, Climb, Connect and after ready, is listed as
       pending.
