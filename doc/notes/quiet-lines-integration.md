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
