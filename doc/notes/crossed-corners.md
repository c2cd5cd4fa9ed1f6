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

Schematic, one `signoff sim` run each. startup, pm_iv and droop are runs of commit e76359d's
circuits. pm_cal is the deck of commit e8bec30 (doc/notes/pm-operating-point.md) on the same
circuits.

| corner | bias_start (us) | bias_ok, last line (us after enable) | pm_iv (deg) | pm_cal (deg) | droop (%) |
|---|---|---|---|---|---|
| ss_cold_high | 1.89 | 4.03, 4.14 | 71.6 | 61.4 | not run |
| ff_hot_low | 1.83 | 3.08, 3.03 | 59.2 | 61.2 | 0.00112 |
| ff_passives_wcs | 1.86 | 4.10, 3.34 | 70.5 | 60.5 | not run |
| ss_passives_bcs | 1.70 | 3.02, 3.21 | 60.7 | 60.5 | not run |

Every figure meets its row. pm_cal's worst mode is the PRESET follower at each corner, and its
margins per mode are in pm-operating-point.md. Droop was run only at ff_hot_low, the hot corner
where leakage is largest, and the other three droop runs were stopped to share the cores.

## Start-up and pm_cal of the final circuit

The start-up that senses R1, the VDIVG boost held until bias_ok and the PRESET of 20 clocks
changed the bias and the first-trim timing, so startup and pm_cal were run again at the four
crossings (`signoff sim benches/crossed.toml startup pm_cal`, schematic, one run each).

| corner | bias_start (us) | false state (us) | bias_ok (us after enable) | margin to the first trim (us) | pm_cal (deg) |
|---|---|---|---|---|---|
| ss_cold_high | 0.95 | 0.96 | 2.39 | 1.75 | 61.4 |
| ff_hot_low | no figure | | 2.57 | -0.16 | 61.2 |
| ff_passives_wcs | 1.00 | 1.04 | 2.39 | 1.35 | 60.5 |
| ss_passives_bcs | 0.87 | 0.86 | 1.81 | 1.34 | 60.5 |

At ff_hot_low (ff, 3.0 V, 85 C) VDIVG comes back from its boost to 0.02% 3.74 us after bias_ok,
0.16 us after the first trim, in the enable instance and in both ramps, so the bench prints no
bias_start there. The follower that drives the VDIVG replica has the least headroom at 3.0 V, and
85 C slows it further. The case is listed in `signoff/pending` (crossed-startup-vdivg). The top
bench was not run at this corner, so it is not known whether the late 0.16 us moves a trim. pm_iv
and droop were not run again, because neither the I-V stage nor the cell changed.

## pm_cal at ss_cold_high

The landed pm_cal printed no figure at ss_cold_high. Its operating point failed Newton, gmin and
source stepping, as the deck's did at every corner, and the transient operating point then stopped
with timestep too small after 12 CPU minutes. The fault was in how the deck sought the operating
point, not in the circuit. Gmin stepping follows a branch on which the conductance to ground pulls
CALG low and the cell current drags CAL and VCMC above the OTA's input range, and that branch ends
short of the solution. The deck now solves the PRESET state by gmin stepping and starts every
mode's Newton iteration from it, and the corner gives 61.4 deg (burst 70.6, rotation 85.3, preset
61.4) in 65 CPU seconds. We did not look further into why the transient stopped, because the deck
no longer uses it.

## The circuit of commit 934c9a6

Every bench was run again at the four crossings on commit 934c9a6, schematic, one run each
(`make crossed` for each corner, with the four corners run side by side). Since the runs above,
bias_ok no longer waits for every line, the start-up senses R1, and pm_iv seeks each code's
operating point from a 5 us supply ramp.

| corner | bias_start (us) | bias_ok (us after enable) | margin to the first trim (us) | pm_iv (deg) | pm_cal (deg) | droop (%) |
|---|---|---|---|---|---|---|
| ss_cold_high | 0.95 | 2.39 | 1.75 | 71.6 | 61.4 | not finished |
| ff_hot_low | no figure | 1.85 | -0.16 | 59.2 | 61.2 | 0.00112 |
| ff_passives_wcs | 1.00 | 2.39 | 1.35 | 70.5 | 60.5 | 0 |
| ss_passives_bcs | 0.87 | 1.81 | 1.34 | 60.7 | 60.5 | 0 |

What failed: at ff_hot_low VDIVG still comes back from its boost to 0.02% 3.73 us after bias_ok,
0.16 us after the first trim, in the enable instance and in both ramps, so the startup bench
prints no bias_start there. Its cause and two builds of a faster leg, neither of which is in the
design, are in vdivg-start.md. The case stays listed in `signoff/pending`
(crossed-startup-vdivg). The droop deck at ss_cold_high reached its operating point by dynamic
gmin stepping but had not finished its 60 us transient when signoff stopped it after 30 minutes
of wall time; it had used at least 1,090 CPU s, much of it at the lowest priority beside a whole
check. Leakage, which droop measures, is least at -20 C, but the case has no figure and is listed
as well (crossed-droop-cold). Why the cold deck is so slow was not looked into, and nothing was
changed for it. Every other figure meets its row.

The top bench was run at ff_hot_low on the same commit (`signoff sim benches/crossed.toml top
--corner ff_hot_low`, schematic) to see whether the late VDIVG moves a trim. It read linearity
0.185 LSB, swing 2.048 Vpp and wake 22.79 us, and the code-0 level at the end of the wake segment
was 0.17 LSB from its level after the first rotation pass, so the late 0.16 us shows in no row of
the converter there.
