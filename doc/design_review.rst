Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who read only the
specification, the locked limits and the plan and worked concrete cases through it by hand.
A second reading of the plan added two cases (C1 and C2), and the revision that followed the
first whole-converter runs was reviewed the same way (R11 to R15). Each row below names the failing
case, how much it matters, what the design does about it and the run that exercises it.

.. list-table::
   :header-rows: 1
   :widths: 6 32 12 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A fixed 20-clock START let the first cells trim against filtered bias lines that were
       still about 1% off, and after a slow supply ramp the burst ran before the bias existed.
     - blocks wake, cal_spread, function
     - START waits for ``bias_ok``. While ``fast`` is high the filters of the quiet lines are
       bypassed, so the core drives the lines directly until the burst starts.
     - startup bench (enable and 10 us AVDD ramp), top bench (wake)
   * - R2
     - Wake taken at CODE 4095 sends every cell to DUMP, so OUT cannot show a bad trim and a
       burst of the wrong polarity still passes.
     - blocks wake
     - The top bench enables at CODE 0, with every cell and the feeder on S, and takes the
       settled level from the last code-0 segment.
     - top bench (wake)
   * - R3
     - The hold term counted kT/C alone. The loop freezes its own noise at each refresh,
       which at a 1.1 to 1.4 MHz crossover puts the noise row over its limit.
     - blocks noise
     - The OTA has a wide burst mode and a narrow rotation mode. The noise script adds the
       frozen loop noise at the rotation crossover.
     - noise bench, pm_cal bench (both modes)
   * - R4
     - IREF flicker reaches OUT through all eight on-cells, because calibration tracks it, and
       ``.noise`` cannot see this with the held gates open.
     - blocks noise
     - IREF is a degenerated, cascoded sink of 1000 um2 with a filtered gate. The noise script
       adds the tracked IREF and OTA term.
     - noise bench
   * - R5
     - In the measure clock the OTA ran open loop and railed CALG, so the hold node stepped by
       several percent when tracking began.
     - blocks cal_spread, wake
     - The OTA follows PARK by ``preset`` whenever ``trk`` is low: VTRIM0 during PRESET, which
       lasts 12 clocks, and the last trim in the burst and the rotation.
     - spread bench (burst and pass readouts), top bench
   * - R6
     - R_cal returned calibration current into VCM, the I-V reference, which pulled OUT during
       START and put millivolt pulses on it at every slot.
     - loses margin on function and noise
     - R_cal returns to VCMC, a separate leg. The spare sits in CAL through START and PRESET,
       so IREF is balanced.
     - top bench (linearity)
   * - R7
     - The power-down bench started from reset with leakage only. An ungated clock costs tens
       of microamps, and entering OFF from an active state can leave trims conducting.
     - blocks power_down
     - The root clock gate is enabled by ``EN or state != OFF``. ``pd_n`` pulls VBP and VBC to
       AVDD and the sink gates to VSS. The bench runs active, drops EN and measures 20 us later.
     - pdown bench
   * - R8
     - At default tolerances the solver error on OUT and on a hold node exceeds the droop,
       spread and linearity figures.
     - loses CI time
     - The top and spread benches set reltol 1e-4 with KLU, chosen from runs with reltol halved,
       and the droop bench reltol 1e-6. Level shifters have six devices.
     - README CPU table, doc/notes/bench-tolerances.md
   * - R9
     - The divider's common gate had no bias, so at VSS its branches to S ran in triode and
       the major carry was about 3 LSB off.
     - blocks function
     - VDIVG comes from a replica divider unit in the bias. Unit fingers are 1.5 um wide in
       every branch.
     - top bench (DNL at the major carry)
   * - R10
     - The droop budget was written as 12 fA where 1 pF x 0.6 mV / 50 us is 12 pA.
     - cosmetic
     - Corrected in the budget. A transmission-gate hold switch is used for trim range.
     - droop bench
   * - C1
     - In rotation the parked OTA pulls every refreshed hold node back toward VTRIM0, and six
       tracking clocks at 0.5 MHz leave 4.6% of the 3% preset error. A spread run that reads
       each cell before its first rotation refresh would not see it.
     - blocks cal_spread
     - A mode change inside the slot left a 0.14% step, so the first cut ran the whole rotation
       wide. PARK now starts each refresh from the last trim, and the rotation runs the narrow
       loop for the whole slot. The spread bench reads each cell in the hold clock of its
       rotation slot.
     - spread bench (rotation hold readouts), top bench (drift of the code-0 level after READY)
   * - C2
     - Separate fast replicas left IOFF and IREF at the replicas' level, and after READY the
       slow filters drifted them to the core's level, moving OUT by LSBs long after wake-up.
     - blocks wake
     - There are no separate replicas. While ``fast`` is high the filter resistors are shorted,
       so the lines sit at the core's level before and after READY.
     - top bench (wake). A mismatch run comparing the lines at READY with their DC level is
       not built yet (signoff/pending).
   * - R11
     - One pole at 15.9 Hz, from 1 GOhm into 10 pF, cuts the flicker noise that VCM carries from
       the core by only about five over the audio band, so VCM alone stays near 80 uV.
     - blocks noise
     - VCM and the other three quiet lines (VBP, the IREF and IOFF sink gates) are filtered at
       3.5 Hz or lower at the corner of lowest resistance, mostly with capacitance, behind a
       weak-inversion pMOS held by a replica.
     - noise bench at every corner, which prints the VCM and line terms beside the total
   * - R12
     - With 10 pF or more on each line and only the line's own leg to charge it, the IOFF gate
       needs about 4 us to reach 0.02%, so bias_ok comes near 5.5 us and wake near 26 us.
     - blocks wake at ss_cold
     - The line legs run boosted until bias_ok, the lines then settle through their own legs
       during a PRESET of 12 clocks with ``fast`` still high, and ``fast`` falls as the burst
       starts, so the burst trims out the release steps of VBP and IREF.
     - startup bench (each line's distance from its DC value after ``fast`` falls), top bench
       (wake)
   * - R13
     - Leakage into a GOhm filter node at 85 C (bypass switch, dummy, power-down pull-down)
       offsets the IREF gate by millivolts, which moves the full scale by about 2% and which a
       70 us transient cannot show.
     - blocks swing at ff_hot on silicon
     - The filtered node carries only gates, the filter and the bypass, whose junctions sit at
       the line's own level when open. Power-down acts on the core's side with the bypass closed.
     - startup bench (leakage offset of each line from DC points with ``fast`` high and low)
   * - R14
     - R_cal of 10 kOhm and the main device put the current noise at CAL near 2 pA/rtHz, so
       the frozen hold term stays above 40 uV even at a 0.5 MHz crossover.
     - loses noise margin
     - R_cal is about 40 kOhm with CAL under 0.5 pF, the rotation runs the narrow loop only,
       and PARK starts every refresh from the last trim, so a narrow loop settles in a slot.
     - noise bench (CAL density and hold term), pm_cal bench (rotation crossover), spread bench
   * - R15
     - At about 2300 CPU seconds per long run the whole check does not fit two hours on a
       machine with two cores.
     - costs CI time
     - The long decks run at reltol 1e-4 with KLU and a 20 ns print step (recorded against a
       halved reltol), the top deck stops once its last code has settled and the spread deck
       after one rotation pass.
     - README CPU table, doc/notes/bench-tolerances.md
