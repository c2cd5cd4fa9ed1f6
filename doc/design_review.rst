Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who read only the
specification, the locked limits and the plan and worked concrete cases through it by hand. A
second reading of the plan added C1 and C2, the plan's second revision added R11 to R15, and
runs of the converter added C3 to C5. The review of the landed converter found C6 to C12, and a
reading of the plan's answer to it found V1 to V5. A later run of the landed bias on a slow
supply ramp found C13, and the benches at crossed corners found C14. C6 to C8, C11 to C14 and
V1 to V3 are in the table, and the others follow with the work that answers them. Each row
below names the failing case, how much it matters, what the design does about it and the run
that exercises it.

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
     - The OTA is parked at VTRIM0 by ``preset`` whenever ``trk`` is low, and PRESET lasts 12 clocks.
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
   * - R11
     - One pole at 15.9 Hz cuts the first cut's 1/f noise on VCM by only 5.3, and VCM alone then
       exceeds its share of the noise row.
     - blocks noise
     - VCM, VBP and the IREF and IOFF gates need a pole near 3 Hz from a weak-inversion MOS and
       capacitance. Two builds of it stayed out of the design (quiet-lines-integration.md), so
       the landed bias still has 20 kOhm filters.
     - noise bench (every term printed); the row is on signoff/pending
   * - R12
     - With only the diode legs charging the lines while ``fast`` is high, bias_ok came near
       5.5 us and wake was 26 us at ss_cold.
     - blocks wake
     - PRESET lasts 12 clocks with ``fast`` high and every trk high from START. VDIVG has a
       boosted sink until the core runs. bias_ok waits for the core to settle within 0.02%, and
       every line and VTRIM0 settle within 0.02% before the first trim, 2.28 us after bias_ok.
     - startup bench (the core against bias_ok, each line and VTRIM0 against the first trim),
       top bench (wake at every corner)
   * - R13
     - Leakage of 1.5 pA into a 3.2 GOhm filtered IREF gate lowers IREF by about 1.8% at
       ff_hot, which a 70 us transient cannot see.
     - blocks swing on silicon
     - Applies once the quiet lines are in the design. The second build put every junction of
       the filter's switch and series device on the core node. No DC check at ff_hot is built.
     - not covered yet (signoff/pending, line-drift-mismatch)
   * - R14
     - R_cal of 10 kOhm and a narrow crossover left the hold term near 45 uV, and a lower
       crossover leaves too much of the step between neighbouring trims at ff_hot.
     - loses noise margin
     - R_cal of 40 kOhm with CAL under 0.5 pF and a rotation crossover of 0.45 to 0.6 MHz with
       PARK. Built and run on pm_cal in the second build, not in the design.
     - pm_cal bench (rotation crossover printed), noise bench
   * - R15
     - A whole check near 14,000 CPU seconds does not finish in two hours on 2 cores.
     - costs CI time
     - Top and spread are judged once. The top bench ends at 52 us, with the code-0 segment
       cut to 30 us.
     - README CPU table; the cpu-budget item on signoff/pending
   * - C3
     - The feeder's current lifted DIV at start-up and the divider's gate capacitance dragged
       VDIVG to near AVDD. While it fell back at 1.56 uA, VBP moved 0.4 mV, and the first burst
       cells were trimmed 0.1% off.
     - blocks wake
     - A 25 uA sink on VDIVG until the core runs.
     - top bench (wake, code-0 level after the first pass)
   * - C4
     - A code step inside a rotation slot kicked CAL, VCMC and VTRIM0 while the loop tracked,
       and left the cell 0.56% off until its next refresh.
     - blocks function, wake
     - The sequencer applies a loaded code only at a slot boundary in BURST and ROTATE.
     - top bench (code steps during the first rotation pass)
   * - C5
     - In the sequencer's cell netlist one AND gate drove the gated clock of all 117 flip-flops.
       Its slow edge let a state flip-flop take its next value early at tt and 85 C, START to
       PRESET was lost and ``pd_n`` stayed high after EN fell, so the logic never slept.
     - blocks power_down
     - The cell netlist puts a kit buffer on any net that clocks more than 16 cells, standing
       in for the clock tree that the flow will build.
     - pdown bench (``pd_n`` rising after EN and falling after it in the cell deck)
   * - C11
     - ``pd_n`` was a registered output, so EN low reached power-down only at the next rising
       CLK edge. A system that stops CLK as it drops EN left the converter on (553 uA at ff_hot
       in the review's run of the schematic).
     - blocks power_down
     - EN low clears every flip-flop of the sequencer asynchronously, so ``pd_n`` falls without
       a clock edge. The release stays synchronous, and the first rising edge after EN rises
       takes OFF to START. The cell netlist buffers the clear as it buffers the gated clock.
     - ``tb/seq_enable_tb.sv`` (EN low with CLK running, stopped low and stopped high); one
       run of the power-down converter deck with CLK stopped (doc/notes/seq-enable-clear.md)
   * - C12
     - The ``bias_ok`` synchroniser was cleared only by RST_N. After EN fell and rose again,
       START lasted one clock and the second burst trimmed every cell on a bias that was still
       restarting (OUT about 375 LSB low in the review's run of the top deck, schematic).
     - blocks function after a re-enable
     - The synchroniser clears with EN, and START ends only after ``bias_ok`` has read low and
       then high, so a ``bias_ok`` left high from the last enable is never taken.
     - ``tb/seq_enable_tb.sv`` (re-enable after one clock and after 5 us, ``bias_ok`` falling
       600 ns after ``pd_n``); one run of the top deck with EN dropped after READY twice
       (doc/notes/seq-enable-clear.md)
   * - V1
     - An asynchronous path that forced only the state to OFF would close the root clock gate
       at once, so READY, the cell controls and the synchroniser would keep their values
       through OFF and the next START would end after one clock.
     - blocks logic_bench and function after a re-enable
     - The clear reaches every flip-flop, outputs and synchroniser included. The clock gate's
       latch is not cleared, so ``gclk`` never shows an edge that CLK did not make.
     - ``tb/seq_enable_tb.sv`` (every output and the synchroniser read right after EN falls and
       three clocks later, and no ``gclk`` edge while EN is low)
   * - C6
     - After an AVDD ramp with EN high, bias_ok rose 0.06 us after the end of a 10 us ramp at tt
       and 1.41 us before it at ff_hot, while the slowest line settled up to 5.2 us after the
       end, so the first burst cells were trimmed on moving lines. The startup bench held only
       the enable case to the first trim, and VDIVG in no case.
     - loses wake and function after a supply ramp
     - ``run`` waits for a ramp detector (AVDD against a 3.6 us lagged copy), so bias_ok waits
       for AVDD to stop rising. Every line, VDIVG and VTRIM0 are held within 0.02% at the first
       trim in every instance.
     - startup bench (10 us and 1 us ramps, every corner)
   * - C7
     - The core has a DC state near 39% of I_B in which R1 carries almost nothing. The start-up
       sensed a mirror copy, which carries 0.97 uA there, so it had already let go.
     - blocks start-up on silicon
     - A 2:1 pMOS pair compares the two ends of R1 (about 25 mV of built-in offset against 46 to
       65 mV in the true state). The kick runs until both the mirror and R1 read a running core.
       A 40 kOhm zero in the core's compensation stops the ringing that the longer kick caused.
     - startup bench (core held in the false state for 1 us and released, every corner; the
       first-cut start-up fails its detector check)
   * - C8
     - Every ff_hot spread sample stopped in its operating point in power-down, so cal_spread
       had no figure at ff_hot. Newton failed on the 17 held gates, which float in power-down,
       and the transient fallback then met the bias_ok down shifter with no state at low AVDD.
     - blocks cal_spread at ff_hot
     - Every trk is high in OFF and the OTA ties CALG to AVDD in power-down, so no held gate
       floats. The down shifter's latch is set while the AVDD side is low, and power-down pulls
       VCM, VCMC, the core amplifier's tail and the VDIVG follower's source to VSS. The
       co-simulated sequencer drives its outputs low until its first evaluation, so the bench
       shell holds every trk high while RST_N is low, as the sequencer does in reset
       (doc/notes/ff-hot-operating-point.md).
     - spread bench at ff_hot, three samples
   * - V2
     - With DVDD up and AVDD absent the bias_ok down shifter kept its power-up state, so bias_ok
       could start high and let the sequencer burst on a dead bias. The bench read bias_ok's
       last rise and could not see it.
     - blocks wake and function after a supply ramp
     - A minimum hv pMOS sets the latch whenever the AVDD-side level is low. The ramp instances
       start with the latch forced high and fail on any bias_ok before the core has settled.
     - startup bench (ramp instances, bias_ok's first rise)
   * - V3
     - A bias_ok that waited for every line came near 3 us after EN, over the wake budget.
     - loses wake margin
     - bias_ok waits for the core and the ramp detector (390 kOhm delay, 1.7 to 2.6 us after EN).
       The VDIVG boost holds until bias_ok and PRESET lasts 20 clocks, so VDIVG and the lines
       are within 0.02% at the first trim, 3.58 us after bias_ok (doc/notes/vdivg-start.md).
     - startup bench (bias_ok and every line against the first trim), top bench (wake)
   * - C13
     - bias_ok ignores the AVDD level, so on a slow AVDD ramp it rises once the core runs.
     - loses function after an early EN
     - None in the circuit. EN must rise with AVDD and DVDD within range (README).
     - not covered
   * - C14
     - At ff, 3.0 V and 85 C, a crossing of the specification's ranges that no locked corner
       holds, VDIVG came back from its boost 0.16 us after the first trim.
     - loses margin on the first trims
     - None in the design. A leg at twice the current brought VDIVG back in 2.33 us, but two
       builds of it left other decks without an operating point (doc/notes/vdivg-start.md).
     - startup and top benches at the crossed corners (``make crossed``, outside CI); listed
       in signoff/pending
