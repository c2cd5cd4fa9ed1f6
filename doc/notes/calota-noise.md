# Calibration OTA: noise at CAL

The OTA's input noise reaches the trim as a current at CAL, its input voltage noise over the
resistance at CAL (R_cal in parallel with the cell and IREF, about 32 kOhm). The hold term needs
the OTA's share at about 0.5 pA/rtHz. It is now 0.99 pA/rtHz at tt, down from 1.08, and the
target is missed.

## What changed

- The calibration pair is 30 by 1.5 um instead of 20 by 1 um. The aspect ratio, and with it the
  pair's gm over temperature, is kept, and the area against flicker noise grows 2.25 times.
- The load mirror has 90 kOhm under each device instead of 60 kOhm, a drop of 0.45 V at 5 uA.
  We also tried 4 by 2 um devices, but they cost the burst 4 degrees of margin at ss_cold, so the
  devices stay at 4 by 1 um.
- Tail, degeneration and compensation are as before, so the crossovers hardly move.

## Shares at CAL

Scratch copy of the noise bench set to the rotation tracking state (`fast`, `preset` and `wide`
low, `trk0` high, the tie on cell 0's held node removed), transient operating point as in pm_cal,
`.noise` on v(CALG) referred to the current source at CAL, 100 kHz, tt, schematic
(`build/nz/noise_tt.sp`, not committed). The landed column comes from the scratch copy of pm_cal
in the narrow-loop note. The two decks agree on every share outside the OTA (R_cal 0.65, cell 0's
main device 0.94, IREF's rppd 0.74).

| source, pA/rtHz at CAL | landed | now |
|---|---|---|
| R_deg, both sides | 0.70 | 0.71 |
| calibration pair | 0.66 | 0.54 |
| load mirror, devices and rppd | 0.50 | 0.42 |
| cascodes, tail, second stage, followers | below 0.02 | below 0.02 |
| OTA in all | 1.08 | 0.99 |

The pair's gm is 96 uS at 5.4 uA a side. With 4 by 2 um loads the load's share was 0.39 and the
OTA's 0.97.

## Why the target is missed

R_deg alone gives 0.70 pA/rtHz, more than the whole target. It sets the crossover spread over the
corners (see calota-narrow-loop.md), and with gm x R_deg kept near 1.5 its noise only falls as the
pair's current rises. About three times the current would be needed, and the slot follower runs
at the pair's current so that the load mirror never changes its current at a handover. The OTA
would then draw about 60 uA against its 40 uA. Lowering R_deg at the present current widens the
crossover spread past the 0.45 to 0.6 MHz window, because the trim device's gm is 1.41 times
higher at ss_cold than at ff_hot and the undegenerated pair's gm does not fall to match it.

Two changes could reach the target within 40 uA. Neither has been simulated.

- The cascodes could act as the follower: their gates on PARK and SENSE instead of a bias, and
  the calibration pair's drains joined by a switch outside tracking, so that its current becomes
  the follower's tail. PARK equals SENSE while tracking, so the cascodes still cascode. The slot
  follower's 10 uA then goes to the pair.
- A tail proportional to absolute temperature over rppd gives a weak-inversion pair a gm that
  follows 1/R like the degeneration does, with no resistor in the signal path.
