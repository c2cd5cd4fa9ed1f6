# Loop stability benches

Both stability benches build the whole converter from its five blocks, wired as in
`caldac_top.spice`, with the real load on OUT (10 kOhm in parallel with 50 pF to 1.5 V). Every
logic input is a DC source at DVDD behind its own 2 kOhm, with `fast` low and `pd_n` high. Only the
loop under test is opened, by the `_core` subcircuit of its block, and a Tian probe measures the
return ratio there. Each deck keeps one copy of the converter and switches the case with `alter`
between two AC runs (voltage and current injection), because a second copy would double the
matrix while every AC run still solves its own operating point.

## I-V loop (benches/pm_iv.sp)

The probe sits between INM and S of `caldac_iv_core`, so the array, the divider, IOFF and the
feedback network all load S as in the converter. The control inputs match the sequencer's PRESET
state at each code. The spare is in CAL, the OTA follows VTRIM0, every `trk` is high and the feeder
is on DIV.

| case | M roles on S | divider bits | OUT |
|---|---|---|---|
| 4095 | none | low | 2.52 V |
| 2047 | 0 to 7 | low | 1.49 V |
| 0 | 0 to 14 | high | 0.46 V |

## Calibration loop (benches/pm_cal.sp)

The probe sits between DRIVE of `caldac_calota_core` and the array's own CALG, with SENSE on CALG.
Eight M roles are on S (code 2047) and the feeder is on DIV.

| mode | wide | preset | in CAL | tracking |
|---|---|---|---|---|
| burst | high | low | cell 0, the spare in its role | trk0 |
| rotate | low | low | cell 0, the spare in its role | trk0 |
| preset | high | high | the spare, cells 0 to 7 on S | every trk |

Outside the PRESET state the held gates of cells 1 to 16 would float, so the bench ties each to
VTRIM0 through 1 GOhm. These keepers are opened in the preset mode, where the closed hold switches
would put them on the follower's output. Every mode's operating point is found by Newton from the
PRESET operating point (doc/notes/pm-operating-point.md).

## Results

Schematic, `signoff sim signoff/caldac.toml pm_iv` and `pm_cal`, one run per corner. The pm_cal
rows are runs of the deck of commit e8bec30.

| corner | pm_4095_deg | pm_2047_deg | pm_0_deg | fc_2047_hz | loop_gain_2047_db |
|---|---|---|---|---|---|
| tt | 72.7 | 75.4 | 84.6 | 3.55e6 | 80.7 |
| ss_cold | 75.6 | 78.7 | 89.6 | 3.49e6 | 81.7 |
| ff_hot | 68.7 | 71.2 | 79.4 | 3.59e6 | 78.6 |

| corner | pm_burst_deg | fc_burst_hz | pm_rotate_deg | fc_rotate_hz | pm_preset_deg | fc_preset_hz | loop_gain_burst_db |
|---|---|---|---|---|---|---|---|
| tt | 72.8 | 1.88e6 | 85.8 | 0.52e6 | 60.3 | 0.50e6 | 79.8 |
| ss_cold | 68.4 | 2.16e6 | 84.7 | 0.60e6 | 62.2 | 0.44e6 | 82.8 |
| ff_hot | 76.4 | 1.49e6 | 86.6 | 0.41e6 | 59.0 | 0.54e6 | 74.8 |

The preset follower at ff_hot has the least margin of either loop. The burst margin at ss_cold is
68 deg in the real loop. The earlier bench put it near 40 deg because its cell path had a
pMOS-only hold switch. The array's transmission gate has a much lower on resistance at ss_cold.

pm_iv takes 60 s of CPU at tt, and pm_cal 58 to 85 s with the machine's load
(pm-operating-point.md). pm_cal sweeps 20
points a decade, which moved its margins by less than 0.03 deg against 40 points.
