Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who read only the
specification, the locked limits and the plan and worked concrete cases through it by hand.
A second reading of the plan added two cases (C1 and C2). Each row below names the failing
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
     - START waits for ``bias_ok``. While ``fast`` is high the filter resistors of VBP and of the
       IREF and IOFF gates are shorted, so the core drives the lines directly.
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
     - The OTA is parked at VTRIM0 by ``preset`` whenever ``trk`` is low, and PRESET lasts 8 clocks.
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
     - The top and spread benches set reltol 1e-4 with KLU and a 20 ns print step, chosen from
       runs with reltol halved, and the droop bench reltol 1e-6. Level shifters have six devices.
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
     - The first fix (wide loop for four tracking clocks, narrow for the last two) left a 0.14%
       step from the OTA's mode change, so every tracking clock of a rotation slot now uses the
       wide loop, as in the burst. The spread bench reads each cell in the hold clock of its
       first rotation slot, after the refresh, and judges cal_spread on those readouts.
     - spread bench (rotation hold readouts), top bench (drift of the code-0 level after READY)
   * - C2
     - Separate fast replicas left IOFF and IREF at the replicas' level, and after READY the
       slow filters drifted them to the core's level, moving OUT by LSBs long after wake-up.
     - blocks wake
     - There are no separate replicas. While ``fast`` is high the filter resistors are shorted,
       so the lines sit at the core's level before and after READY.
     - top bench (wake). A mismatch run comparing the lines at READY with their DC level is
       not built yet (signoff/pending).
