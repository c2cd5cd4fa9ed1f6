# Calibration OTA margin in the burst mode

The OTA is a two-stage Miller design. A cascoded nMOS pair takes CAL and VCMC in calibration, and a
low-gm pair takes VTRIM0 and the output in preset. `wide` and `preset` switch a second Miller
capacitor, and R_cal (rppd, from CAL to VCMC) turns the cell error current into the input voltage.
The loop crossover is gm1 x gm_trim x R_cal / (2 pi C_c).

## R_cal and the CAL pole

The first cut used R_cal = 20 kOhm and a plain first stage. With 2 pF estimated at CAL, the CAL pole
sat near 4 MHz and took 20 deg at a 1.75 MHz crossover. The Tian probe (benches/pm_cal.sp,
schematic) gave 57 deg at tt but 36 deg at ss_cold, and the ff_hot crossover was 1.35 MHz.

We cut R_cal to 10 kOhm, which halves the loop gain, and cascoded the calibration pair to win the
gain back. DC loop gain rose from 64 dB to 80 dB at tt.

| corner | pm_burst_deg | fc_burst_hz | pm_rotate_deg | fc_rotate_hz | pm_preset_deg | fc_preset_hz | loop_gain_burst_db |
|---|---|---|---|---|---|---|---|
| tt | 60.5 | 1.75e6 | 81.8 | 0.50e6 | 60.9 | 0.48e6 | 80.1 |
| ss_cold | 39.5 | 1.92e6 | 73.1 | 0.62e6 | 64.2 | 0.43e6 | 82.9 |
| ff_hot | 68.5 | 1.32e6 | 84.2 | 0.37e6 | 59.7 | 0.50e6 | 75.2 |

The figures come from the schematic, benches/pm_cal.sp, with the cell path built from kit devices
and bench sources for the bias lines.

## Stand-in cell at ss_cold and ff_hot

With the stand-in cell the burst mode failed at both extremes. At ss_cold the hold switch (pMOS 4/0.45 um, gate at
VSS) sees only about 1.4 V of gate drive at CALG, and its pole with C_HOLD costs about 15 deg.
Widening it tenfold in the bench alone lifts the burst margin to 55 deg at 2.1 MHz. The crossover
also spreads from 1.32 MHz (ff_hot) to 1.92 MHz (ss_cold), because gm1, gm_trim and R_cal all rise
at ss_cold and fall at ff_hot.

Degenerating the calibration pair with rppd (13 kOhm a side), so that gm1 x R_cal follows the
resistor corner, narrowed the spread to 1.50 to 1.83 MHz but did not rescue ss_cold (38.6 deg) and
dropped the preset margin to 44 deg with the smaller Miller capacitors. It was not kept. The
remaining options are a wider hold switch or more gate drive on it, and a crossover that tracks
the corner.

## With the real array

The pm_cal bench was later rebuilt around the real blocks (see pm-loops.md). The array's hold
switch is a transmission gate with a much lower on-resistance than the stand-in's pMOS, and the
burst margin there is 72.8 deg at tt, 68.4 deg at ss_cold and 76.5 deg at ff_hot, with the
crossover from 1.49 MHz (ff_hot) to 2.16 MHz (ss_cold). The failure above came from the stand-in
and does not occur in the converter.
