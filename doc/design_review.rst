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
     - Stack of long lvt devices, no pfet_01v8 setting the threshold.
     - por bench at every corner (por_release row). Release at 0.763, 0.830 and 0.851 V at tt, ss_cold and ff_hot (met). A re-assert is found only at ff_hot (0.459 V), and the release in the whole receiver came at 0.66 V, because it depends on the ramp (both listed in the failure notes).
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
     - fixed, ff_hot open
     - The holds sample through NMOS switches whose gates are bootstrapped by MIM above the sampled voltage, and the holds' bottom plates are reset to vdda, which removes vrect's common mode. The sampler bench makes no wrong decision over 0.3 to 1.9 V at tt and ss_cold, and two of eight at ff_hot (listed). The sampling error in the model's detuning sweep comes with the model.
   * - R5
     - A short carrier gap during the search leaves a wrong code that is never re-tuned.
     - still open
     - Not simulated yet. A carrier detector that resets the search on carrier loss,
       with benches of gaps during Settle, Climb, Connect and after ready, is listed as
       pending.
