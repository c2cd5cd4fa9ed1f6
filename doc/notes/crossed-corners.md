# Crossed corners

The locked corners pair slow transistors with cold, low supply and high-resistance passives, and
fast ones with hot, high supply and low-resistance passives. We ran each block's shortest bench
at four crossings of the specification's ranges as well, outside CI. `benches/crossed.toml` holds
the corners and `make crossed` runs them.

| corner | MOS | supply | temperature | rppd, MIM, HBT | DVDD |
|---|---|---|---|---|---|
| ss_cold_high | ss | 3.6 V | -20 C | wcs | 1.32 V |
| ff_hot_low | ff | 3.0 V | 85 C | bcs | 1.08 V |
| ff_passives_wcs | ff | 3.3 V | 27 C | wcs | 1.2 V |
| ss_passives_bcs | ss | 3.3 V | 27 C | bcs | 1.2 V |

The benches are startup (bias), pm_iv (I-V stage with the array and divider at its input),
pm_cal (calibration OTA through a cell) and droop (array cell hold). The divider has no bench of
its own in this set.

## Results

Schematic, one `signoff sim` run each of commit e76359d's circuits.

| corner | bias_start (us) | bias_ok, last line (us after enable) | pm_iv (deg) | pm_cal (deg) | droop (%) |
|---|---|---|---|---|---|
| ss_cold_high | 1.89 | 4.03, 4.14 | 71.6 | no figure | not run |
| ff_hot_low | 1.83 | 3.08, 3.03 | 59.2 | 61.2 | 0.00112 |
| ff_passives_wcs | 1.86 | 4.10, 3.34 | 70.5 | 60.5 | not run |
| ss_passives_bcs | 1.70 | 3.02, 3.21 | 60.7 | 60.5 | not run |

Every figure that printed meets its row. pm_cal's worst mode was the PRESET follower at each
corner where it ran (60.5 to 61.2 deg), with the rotation crossover between 0.40 and 0.52 MHz.
Droop was run only at ff_hot_low, the hot corner where leakage is largest, and the other three
droop runs were stopped to share the cores.

## Failure

pm_cal at ss_cold_high printed no figure. Its operating point failed Newton, gmin and source
stepping, as the deck's does at every corner, and the transient operating point then stopped
with timestep too small after 12 CPU minutes. The circuit was not shown to fail there, but the
row has no figure at this crossing, so the case is listed in `signoff/pending` until the deck
finds its operating point there.
