# First integration of the quiet lines and PARK

We built the revised bias (VCM, VBP and the IREF and IOFF gates filtered near 2 to 3 Hz behind
replica-biased weak-inversion pMOS, boosted legs until bias_ok), the calibration OTA with PARK, a
narrow rotation loop and 40 kOhm R_cal, and the sequencer with a 12-clock PRESET and `fast`
released as the burst starts. Each block ran on its own bench, but the whole converter did not hold
the rows that the landed design meets, so these blocks are not in the design yet. They are kept on
the branch rev2-wip with their own notes.

## Whole-converter runs (schematic, `signoff sim`, reltol 1e-4 with KLU)

| bench, corner | figure |
|---|---|
| top, tt | linearity 2.44 LSB (INL at 2047 -2.44, DNL at the carry 0.98), code-0 offset -2.41 LSB at the end of the wake segment, so no wake figure |
| top, ss_cold | linearity 2.29 LSB, code-0 offset -2.10 LSB |
| spread, ss_cold, 3 samples | cal_spread 0.052 to 0.079 %, uncal_spread 0.75 to 1.0 % |
| noise, tt | estimate 167.5 uVrms: `.noise` at OUT 33.3 uV (VCM leg 4.6 uV), tracked 138 uV, hold 88 uV |

## Causes found

- **VBP moves after release.** Once `fast` falls at 5.86 us (tt), VBP falls from 2.19423 V to
  2.19154 V by 7.5 us while its core node stays at 2.19447 V, and then holds. The first two burst
  cells are trimmed during that move and hold 38 mV below the later cells. The same run at reltol
  1e-5 gives the same move, so it is not a solver artefact. The filter's series pMOS is still off
  then: its replica gate is released at bias_ok and slews down at about 16 mV/us on a nanoampere,
  so it sits only 20 to 80 mV below the core for the first 10 us, and VBP floats. In a scratch
  copy with VBP's bypass held closed, the core node itself dips 0.6 mV during the first two slots
  and recovers within 1.5 us, and the first three trims still differ by 10 mV. Something in those
  slots draws about 20 fC from the VBP line, which the open filter never returns. The hold nodes
  also start the burst 0.32 V below VTRIM0, because the 1 uA PRESET follower cannot slew 17 pF
  in 12 clocks, so every first trim moves by about 0.35 V. Fixes to try: a PRESET follower that
  reaches VTRIM0, a replica gate settled before `fast` falls, and the source of the 20 fC.
- **The OTA's own low-frequency noise is tracked.** A held-gate `.noise` run with cell 0 tracking
  gives a tracked term of 138 uV at tt (it counts cell 0's own noise too, so it overstates), where
  the parked-state deck saw no OTA noise at all. Every
  on-cell is retrimmed to the OTA's slow input noise within 43 us, so OUT carries it eight times
  over, scaled by R_f / R_cal. The OTA's input pair and its degeneration must get much less flicker
  noise, or R_cal must grow.
- **pm_cal does not run cleanly.** With the final OTA the transient operating point stops with
  timestep too small in one mode or another, and a retry loop leaves error lines that void the run.

# Second build of the quiet lines and PARK

We rebuilt both blocks from these notes, each on its own bench, and did not put them in the design.

## Bias

- Each quiet line is filtered by an sg13_hv_pmos of 0.3 um by 30 um in weak inversion. Its gate
  comes from a replica diode of 96 um by 0.5 um at 100 nA, whose source is the line's core node,
  so the replica settles in about 0.1 us and is at level long before `fast` falls. The series
  device, the bypass and its dummy have their wells on the core node. VBP, VCM and the IREF gate
  carry 8 pF and the IOFF gate 6 pF.
- A lone replica and series pair read 6.6 GOhm at tt, 4.7 at ss_cold and 8.8 at ff_hot (DC at
  1 mV), about 3 Hz with 11 pF at ss_cold by hand. No pole was taken from a run.
- Until bias_ok each leg has matched copies at the same current density on its core node. In a
  scratch deck at tt the core was within 0.02% 1.4 us after enable, every line within 0.15% when
  bias_ok rose and within 0.003% at 4 us.
- The operating point with `fast` low did not converge from scratch. A single bias converged with
  a 1e16 Ohm shunt or a DC sweep of `fast`, but the startup bench's two instances and the whole
  converter did not, so the startup bench printed no figure.
- The noise deck of the whole converter with this bias, at tt with the lines released, failed
  Newton, gmin and source stepping, and its transient operating point was stopped after 15 CPU
  minutes, with and without a 1e16 Ohm shunt. This build therefore gave no noise figure.

## Calibration OTA

- PARK is a 0.3 pF capacitor that takes VTRIM0 while `fast` is high and samples CALG about 15 ns
  after the hold switch opens. One follower runs in every state, and in PRESET and the measure
  clock the calibration pair's drains are joined, so the load keeps its current.
- The input pair is pMOS, 160 um by 1 um a side, in weak inversion on a PTAT tail, with R_cal of
  40 kOhm. A scratch `.noise` of the OTA alone gave 54.5 nV/rtHz at 1 kHz and 18.0 nV/rtHz at
  100 kHz at tt (0.45 pA/rtHz at CAL), 58.0 and 19.4 at ff_hot.
- pm_cal in the whole converter with the first-cut bias met its row at every corner: 62.3 deg at
  tt, 63.1 at ss_cold and 61.1 at ff_hot (worst of burst, rotation and the PRESET follower), with
  the rotation crossover at 0.531, 0.582 and 0.457 MHz. It took 133 to 149 CPU seconds a corner.
- With the second stage at five times its current while `fast` is high, the follower brought the
  17 pF of hold nodes within 2 mV of VTRIM0 in 0.6 to 1.7 us at every corner.
- A one-cell burst slot left +0.027% of I_U at tt and +0.032% at ff_hot against 0.005%, from a
  tail with a time constant near 1 us whose source was not found.

## Status

The noise row is still missed. Its best figure is the first build's 167.5 uVrms estimate at tt.
The second build's bias gave the converter no operating point with the lines released, so the
next attempt must start there: a DC path for each filtered node that Newton can find, or an
operating point taken from the same deck with the lines bypassed.
