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

# Third build of the quiet lines

The third build kept the landed calibration OTA and rotation and changed only the bias and the
sequencer, so that each failure could be traced to the lines. It is not in the design, because
the whole converter lost its wake and function rows with it (below).

## Circuit

- VCM, VBP and the IREF and IOFF sink gates are filtered as in the second build: an sg13_hv_pmos
  of 0.3 um by 30 um in weak inversion, its gate from a 96 um by 0.5 um replica diode at 100 nA,
  with the series device, the bypass and a half-size dummy in wells on the line's core node. VBP,
  VCM and the IREF gate carry 8 pF of cap_cmim and the IOFF gate 6 pF. VCM has a second follower
  outside its buffer loop to drive the filter. The IREF and IOFF mirror legs are 0.8% wider to
  supply the replica current.
- The bypass closes while `fast` is high and in power-down, and `fast` falls at the end of PRESET,
  so the burst trims out the release pedestals of VBP and IREF.
- Matched boost copies of each leg until bias_ok (the second build's) were tried and taken out.
  With them the lines settled later than without, because the copies' release at bias_ok kicked
  them (the last of the four lines within 0.02% 4.89 us after enable at tt against 4.72 us), and
  the noise, pm_iv and pm_cal decks lost their operating points.

## Operating point with the lines released

A released line hangs on its series device alone, about 6 GOhm. Newton did not converge on it in
the whole converter even with every node set (`.nodeset`) to the bypassed solution, which is the
released one to within microvolts: with vntol 1 uV it failed from that start, and with vntol 1 mV
it converged only when a single line was released. The DC-friendly form that works is a 1 TH
inductor from each line to its core node in the DC decks of this build. It is a short at DC and
1.3e14 Ohm at 20 Hz, and it adds no noise. The tie's current is then the line's leakage, and the
leakage offset of the released line is that current over the series device's g_ds in the same
operating point.

## Results

Schematic, one `signoff sim` run each, of the third build's commit ccc89bb, which is not on main.

| bench, corner | figure |
|---|---|
| noise, tt | estimate 114.6 uVrms: `.noise` at OUT 38.3 uV (VCM 20.4, the other lines 29.2), tracked 47.8 uV, hold 96.9 uV at the wide loop's 1.92 MHz |
| noise, ss_cold | estimate 114.0 uVrms: `.noise` 42.0, tracked 48.2, hold 94.3 |
| noise, ff_hot | no figure, the operating point fell back to the transient method and the run was stopped after 13 CPU minutes |
| noise, tt, leakage offsets | VBP 273 uV (0.115% of a cell, which the rotation retrims), VCM -66 uV (0.134 LSB at OUT), IREF -19 uV, IOFF -10 uV (0.053 LSB) |
| startup, tt | bias_start 1.79 us; bias_ok 3.54 us and the last line 4.72 us after enable; release distances VBP 20 uV, VCM 47 uV (0.094 LSB), IREF -2 uV, IOFF 20 uV (0.105 LSB) |
| pm_iv, tt | 78.6 deg, with `fast` high in the deck so that each line has its bypass as a DC path |
| pm_cal, tt | no figure, the transient operating point stopped with `fast` high |
| top, tt | linearity 0.255 LSB, fs 2.037 Vpp, wake 25.72 us |
| top, ff_hot | linearity 0.262 LSB, fs 2.046 Vpp, wake 25.07 us |
| top, ss_cold | linearity 1.34 LSB, code-0 offset -0.92 LSB at the end of the wake segment, so no wake figure |

The largest contributors left in `.noise` at OUT are the series devices themselves (VBP 20 uV,
IOFF 15 uV, VCM 6.8 uV at tt): their channel noise 4kT g_ds, integrated above the filter's pole,
falls only with more capacitance or a larger resistance. The hold term is still computed at the
wide loop's crossover, because this build kept the wide rotation.

## Causes found

- **Wake.** After the burst the code-0 level at tt moves by up to 0.6 LSB as the first rotation
  slots refresh the cells, as it does in the landed design, but it crosses 0.5 LSB last at
  25.7 us instead of 24.25 us.
- **ss_cold.** The code-0 level rose by 0.9 LSB between 30 and 50 us as the rotation refreshed
  every cell, so the burst trims at ss_cold held an error common to the cells that the rotation
  then removed. Something the calibration compares against (VCMC or the released IREF line) was
  not at the level the rotation later saw. The source was not found in this build.
- **Leakage.** VCM's leakage offset (0.134 LSB) and IOFF's release distance (0.105 LSB) are
  each over 0.1 LSB at tt, so a lower series resistance is needed on those two lines, at the cost
  of more of the series device's own noise.
- **pm_cal.** The deck's operating point, which already needed the transient method, stopped with
  the filtered lines even with their bypasses closed.

## Status

This is the third recorded attempt at the noise row. Its best figure is 114.0 uVrms (third
build, ss_cold) against 60. The row stays on `signoff/pending` with that figure. The landed
design gives 529.6 uVrms at tt, 510.1 at ss_cold and 557.3 at ff_hot (noise deck at reltol 1e-4,
schematic).

# PARK and the narrow rotation in the landed converter

Alongside the third build, the calibration OTA of the second build (PARK, pMOS input pair, 40 kOhm
R_cal) was put into the landed converter with its first-cut bias lines, and the rotation ran on
the narrow loop (`wide` low all through ROTATE). It is not in the design yet.

| bench, corner | figure (schematic, one `signoff sim` run each, commits 04dc8b3 and 1416ce7, not on main) |
|---|---|
| top, tt | linearity 0.151 LSB, fs 2.040 Vpp, wake 24.25 us, 2.115 mW |
| top, ss_cold | linearity 0.184 LSB, fs 2.028 Vpp, wake 23.40 us, 1.763 mW |
| pm_cal, tt (before the last two OTA fixes) | burst 1.724 MHz and 64.7 deg, rotation 0.531 MHz and 71.2 deg, PARK follower 0.774 MHz and 61.6 deg |
| pm_cal, ss_cold (same circuit) | burst 1.888 MHz and 63.6 deg, rotation 0.581 MHz and 68.1 deg, PARK follower 62.2 deg |
| pm_cal, ff_hot | no figure, the transient operating point stops |
| spread, ss_cold | not valid, because the deck's R_cal replica still had the landed 10 kOhm geometry |

- The first top run at tt missed wake (25.39 us), because the first burst cells were trimmed
  while the OTA's PTAT tail reference (0.33 uA, a time constant near 1 us) was still moving and
  because switching the follower's boost off at its drain kicked IB_OTA by 36 mV at the end of
  PRESET. The boost is now switched at its gate and the reference branch runs at four times its
  current, and the runs above are after both fixes. The same slow reference explains the +0.027%
  one-cell burst residual with a 1 us tail seen in the second build.
- It stays out of the design until pm_cal prints at ff_hot and the spread bench, with its replica
  at R_cal's new geometry, has run at ss_cold and ff_hot. With it, the noise bench must take the
  hold term's crossover from the rotation's pm_cal runs (0.581 MHz at ss_cold above) instead of
  the wide loop's 1.92 MHz.
