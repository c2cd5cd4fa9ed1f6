# Calibration OTA: narrow rotation loop

The rotation now tracks with the narrow loop, because every refresh starts from PARK (see
calota-park.md) and so from the previous cell's trim. The loop crossover is
gm_eff x gm_trim x R_cal / (2 pi C_c), with gm_eff the calibration pair's transconductance and
C_c the Miller capacitance: the wide capacitor alone in the burst, both capacitors in the rotation.
`wide` only changes the capacitance, and it changes at the first rotation slot's measure clock,
while a follower runs with both capacitors already joined, so no compensation switches inside a
rotation slot.

## Design

- R_cal is 40 kOhm of rppd, so its noise current at CAL is 0.64 pA/rtHz at 27 C (0.61 at ss_cold
  and 0.74 at ff_hot). Four times the former R_cal raises the loop gain fourfold, which the larger
  Miller capacitors take back.
- The calibration pair is degenerated with 15 kOhm of the same rppd a side. Undegenerated, its
  weak-inversion gm falls by about 30% from -20 C to 85 C, and the landed loop spread from
  0.41 MHz (ff_hot) to 0.60 MHz (ss_cold), 1.46 to 1 against the 1.33 to 1 of the 0.45 to 0.6 MHz
  window. The degeneration makes the crossover follow R_cal over R_deg instead. We measured 1.29 to
  1 with 10 kOhm and 1.27 to 1 with 13 and 15 kOhm. The rest of the spread is gm_trim, which is
  higher when cold, so the window is met with about 2% to spare at each end.
- The degeneration adds 4kT x 30 kOhm, about 22 nV/rtHz at the OTA input or 0.55 pA/rtHz at
  CAL. A heavier one would narrow the spread further, but would add more noise than R_cal itself.
- The second stage runs at 9 uA, which keeps the OTA at about 40 uA. Its pole with the held
  node (1 pF through the hold switch) and PARK (0.2 pF) sets the burst margin.

## Results

Schematic, `signoff sim signoff/caldac.toml pm_cal`, one run per corner.

| corner | burst_fc_mhz | burst_pm_deg | rotate_fc_mhz | rotate_pm_deg | park_fc_mhz | park_pm_deg | loop_gain_rotate_db |
|---|---|---|---|---|---|---|---|
| tt | 1.823 | 63.3 | 0.537 | 83.0 | 0.295 | 60.5 | 84.9 |
| ss_cold | 1.941 | 59.9 | 0.583 | 82.3 | 0.255 | 62.6 | 87.3 |
| ff_hot | 1.579 | 67.2 | 0.460 | 83.8 | 0.319 | 59.6 | 81.0 |

`park` is the PRESET state, in which the PRESET follower holds every hold node at VTRIM0 through
the closed hold switches. The slot follower that parks CALG in the measure and hold clocks sees only
the CALG wire. A scratch copy of the bench in that state (`build/probe/`, not committed) gave:

| corner | hold_fc_mhz | hold_pm_deg |
|---|---|---|
| tt | | |
| ss_cold | | |
| ff_hot | | |

The capacitance at CAL, from the admittance between 20 and 100 MHz in the burst state at tt, is
about 0.19 pF, so the CAL pole is near 21 MHz. It is made of the 85 fF wire estimate, the 17 CAL
switches of the array (the one that is on brings its cell's drain node), the IREF cascode drain,
the OTA's degenerated input pair and the distributed capacitance of R_cal. No other block needs to
change for it.

pm_cal takes 95 to 105 s of CPU per corner on a loaded machine. The transient operating point must
keep its 50 ns step, its 20 us length and the attempt at source stepping: with a 100 ns step, an 8 us
or 12 us length or no source stepping, one of the modes stopped at ss_cold, tt or ff_hot with
"timestep too small" at the bias core's pnpMPA.
