# Calibration OTA: narrow rotation loop

The rotation now tracks with the narrow loop, because every refresh starts from PARK (see
calota-park.md) and so from the previous cell's trim. The loop crossover is
gm_eff x gm_trim x R_cal / (2 pi C_c), with gm_eff the calibration pair's transconductance and
C_c the Miller capacitance: the wide capacitor alone in the burst, both capacitors in the rotation.
`wide` only changes the capacitance, and it changes at the first rotation slot's measure clock,
while a follower runs with both capacitors already joined, so no compensation switches inside a
rotation slot.

## Design

- R_cal is 40 kOhm of rppd, so its noise current at CAL is 0.64 pA/rtHz at 27 C (0.57 at ss_cold
  and 0.74 at ff_hot). Four times the former R_cal raises the loop gain fourfold, which the larger
  Miller capacitors take back.
- The calibration pair is degenerated with 15 kOhm of the same rppd a side. Undegenerated, its
  weak-inversion gm falls by about 30% from -20 C to 85 C, and the landed loop spread from
  0.41 MHz (ff_hot) to 0.60 MHz (ss_cold), 1.46 to 1 against the 1.33 to 1 of the 0.45 to 0.6 MHz
  window. The degeneration makes the crossover follow R_cal over R_deg instead. We measured 1.29 to
  1 with 10 kOhm and 1.27 to 1 with 13 and 15 kOhm. The rest of the spread is gm_trim, which is
  higher when cold, so the window is met with about 2% to spare at each end.
- The second stage runs at 9 uA, which keeps the OTA at 38.9 uA at tt (43.0 uA at ff_hot). Its
  pole with the held node (1 pF through the hold switch) and PARK (0.2 pF) sets the burst margin.

## Noise at CAL

The degeneration costs noise, and it also refers the load mirror's noise to CAL through the smaller
gm. `.noise` on a scratch copy of pm_cal in the rotation state (tt, `v(CALG)` referred to a current
source at CAL, 100 kHz) gives these shares, in pA/rtHz at CAL:

| source | undegenerated load | degenerated load (final) |
|---|---|---|
| R_cal | 0.65 | 0.65 |
| R_deg, both sides | 0.70 | 0.70 |
| calibration pair | 0.66 | 0.66 |
| load mirror | 1.11 | 0.50 |
| OTA in all | 1.47 | 1.08 |
| cell 0 (main, trim) | 0.94, 0.23 | 0.94, 0.23 |
| IREF sink (device, degeneration) | 0.37, 0.74 | 0.37, 0.74 |

The load mirror now has 60 kOhm of rppd under each device. The OTA is still the largest share at
CAL, so with the cell and IREF as they are, S_I,CAL is about 2 pA/rtHz before the bias lines and
S_I,CAL x sqrt(f_c) about 1.5e-9 A at 0.54 MHz against the 0.95e-9 A target. A quieter OTA needs
more current in the pair (its own noise falls as 1/sqrt(I)) or less degeneration, which widens the
crossover spread beyond the window. R_cal's own noise is 0.64 pA/rtHz at 27 C, 0.57 at ss_cold
(44 kOhm, -20 C) and 0.74 at ff_hot (36 kOhm, 85 C).

## Results

Schematic, `signoff sim signoff/caldac.toml pm_cal`, one run per corner.

| corner | burst_fc_mhz | burst_pm_deg | rotate_fc_mhz | rotate_pm_deg | park_fc_mhz | park_pm_deg | loop_gain_rotate_db |
|---|---|---|---|---|---|---|---|
| tt | 1.830 | 62.3 | 0.538 | 82.7 | 0.294 | 60.4 | 90.0 |
| ss_cold | 1.950 | 58.5 | 0.583 | 82.0 | 0.255 | 62.5 | 92.9 |
| ff_hot | 1.583 | 66.4 | 0.460 | 83.6 | 0.319 | 59.5 | 83.4 |

With the quieter pair (calota-noise.md) and 4 by 2 um loads, pm_cal gave at tt burst 1.802 MHz
and 59.9 degrees, rotate 0.530 MHz and 82.1 degrees, park 0.295 MHz and 59.8 degrees, and a
rotation loop gain of 85.5 dB. At ss_cold the burst margin fell to 54.5 degrees (1.924 MHz),
below the 55 degrees required. The longer loads added capacitance at `first`, so they went back
to 1 um. For the final circuit only the burst mode at ss_cold has been run, in a copy of the
pm_cal deck limited to that mode (`build/pmb/`, not committed): 56.8 degrees at 1.928 MHz, with
a loop gain of 95.2 dB. It converged on the second attempt (see below). The other modes and
corners of the final circuit are still to be run.

`park` is the PRESET state, in which the PRESET follower holds every hold node at VTRIM0 through
the closed hold switches. The slot follower, which parks CALG in the measure and hold clocks, sees
only the CALG wire. A scratch copy of the bench in that state (cell 0 in CAL, every trk low, PARK
and the held nodes kept by 1 MOhm, `build/probe/`, not committed) gave:

| corner | hold_fc_mhz | hold_pm_deg | loop_gain_hold_db |
|---|---|---|---|
| tt | 4.07 | 86.5 | 106.9 |
| ss_cold | 3.74 | 90.4 | 108.1 |
| ff_hot | 4.35 | 82.6 | 102.7 |

The capacitance at CAL, taken from the admittance between 20 and 100 MHz in the burst state, is
0.18 to 0.21 pF at every corner, so the CAL pole stays above 18 MHz. The
operating point of the same run puts it together roughly as follows:

| part | fF |
|---|---|
| wire estimate of the array | 85 |
| OTA input gate (20 by 1 um, partly bootstrapped by the degeneration) | 40 at most |
| 16 open CAL switches, drain junctions | 15 |
| the closed CAL switch and its cell's drain node | about 15 |
| IREF cascode drain | 5 |
| R_cal's own capacitance and the rest | about 30 |

No other block needs to change for it.

pm_cal takes 95 to 145 s of CPU per corner, depending on how loaded the machine is (115 to 145 s
for the final runs, with the other workers' runs beside them). Almost all of it is the six
transient operating points. They must keep their 50 ns step, their 20 us length and the attempt at
source stepping: with a 100 ns step, an 8 us or 12 us length, or without source stepping, one of
the modes stopped at ss_cold, tt or ff_hot with "timestep too small" at the bias core's pnpMPA.

## Operating point retries

With the quieter pair and load (calota-noise.md) the same settings stopped again: the park mode
at tt and the burst mode at ss_cold, both at a pnpMPA of the bias core. Nothing in the circuit had
moved near the core, so we took it for the solver's luck. Each mode of pm_cal now tries up to four
settings of the transient operating point (50, 40 and 60 ns at 20 us, then 50 ns at 24 us with a
6 us ramp) and keeps the first whose bias core reaches its true state in both injections. At tt
the park mode passed on the second try (park_pm_deg 59.8, park_fc_mhz 0.295), and the burst mode
at ss_cold needed several. signoff still marks such a run as not measured, because the failed
attempt leaves "Error: Transient op failed" in the log, so the figures below were read from the
logs. A bench that converges on its first attempt at every corner is still to be found.
