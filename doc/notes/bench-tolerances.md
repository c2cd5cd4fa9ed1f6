# Tolerances of the long benches

The top and spread decks ran at reltol 1e-5, vntol 1 nV and abstol 10 fA with a 5 ns print step,
and the top deck took about 3100 CPU seconds at tt. A profile had put most of the time in device
evaluation, so we looked for the loosest settings that leave the figures where they were.

We ran the landed top deck (67.7 us, tt) and one spread sample (70 us, ss_cold, sample 1) with
reltol 1e-4, the default vntol and abstol, KLU and a 20 ns print step, and again with reltol
halved to 5e-5. Both pairs ran side by side through `signoff sim` on the same machine. The design
was the landed schematic; the spread post script already read the rotation's hold clocks.

| figure | reltol 1e-4 | reltol 5e-5 | move | margin to the limit |
|---|---|---|---|---|
| top linearity_lsb | 0.0678 | 0.0677 | 0.0001 | 0.432 |
| top wake_us | 40.69 | 40.69 | 0 | (missed) |
| top fs_vpp | 2.040 | 2.040 | under 0.001 | 0.040 |
| top wake_offset_lsb | -0.0536 | -0.0535 | 0.0001 | |
| spread cal_spread_pct | 0.03702 | 0.03722 | 0.0002 | 0.023 |
| spread uncal_spread_pct | 0.19235 | 0.19266 | 0.0003 | |
| CPU seconds, top | 988 | 1171 | | |
| CPU seconds, spread sample | 992 | 1105 | | |

Every figure moved by under 1% of its margin, so the top and spread decks now use reltol 1e-4
with KLU and a 20 ns print step. The droop deck keeps reltol 1e-6, because its figure is a change
of 0.001% over 50 us, and the noise deck keeps the default sparse solver, because KLU breaks
`.noise`. `make reltol-check` repeats the halved runs on the current design.

## Noise deck

The noise deck ran at reltol 1e-5, vntol 1 nV and abstol 1 fA. At tt and ff_hot its operating
point then failed Newton, gmin and source stepping, and the transient operating point ran for
over 700 CPU seconds before it stopped, so the bench printed no figure at those corners. With
reltol 1e-4, vntol 1 uV and abstol 1 pA the point converges by gmin stepping at tt and ss_cold,
and at ff_hot through the transient operating point. The pair below ran through `signoff sim` at
tt on the landed schematic, side by side.

| figure | reltol 1e-4 | reltol 5e-5 |
|---|---|---|
| noise_uvrms | 529.6 | 529.6 |
| transistor_band_uvrms | 464 | 464 |
| tracked_uvrms | 161 | 161 |
| hold_uvrms | 198.1 | 198.1 |
| CPU seconds | 84 | 72 |

The figures agree to the last printed digit, so the deck uses reltol 1e-4. The same settings gave
510.1 uVrms at ss_cold and 557.3 at ff_hot (schematic, runs of the same deck).
