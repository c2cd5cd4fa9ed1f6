# Array cell output resistance

A cell is MAIN (16 um / 4 um at VBP) with TRIM (0.6 um / 6 um on the held node) in parallel,
then CASC (8 um / 1 um at VBC), then 4 um / 0.45 um pMOS switches to S, CAL and DIV. The
steering switches are driven fully on, so CASC alone sets the output resistance.

## Results

Cell current when steered to each destination, from the one-cell DC run with replica bench
bias (VBC sets MAIN at V_SD = 0.475 V, reltol 1e-6, schematic). The columns after the first give
the change against S.

| corner | I at S (uA) | CAL at 1.5 V | DIV at 1.9 V | DIV at 2.0 V | DIV at 2.1 V |
|---|---|---|---|---|---|
| tt | 12.3735 | +0.0000% | -0.0044% | -0.0059% | -0.0077% |
| ss_cold | 12.4026 | +0.0000% | -0.0045% | -0.0066% | -0.0103% |
| ff_hot | 12.3277 | +0.0000% | -0.0049% | -0.0065% | -0.0082% |

The 0.005% target holds at S, CAL and DIV up to 1.9 V, and is missed from about 1.95 V on.

## Cause

MAIN runs with V_SD of 0.475 V against an overdrive near 0.40 V, so it sits at the edge of
saturation and its own output resistance is only about 1 MOhm. CASC with L = 1 um gives a gain of
about 500, which makes the cell about 0.5 GOhm, half of what the target needs over a 0.6 V
swing. At ss_cold a DIV of 2.1 V also leaves CASC with 0.3 V of V_SD against a saturation
voltage near 0.25 V, where its gain falls quickly.

## What was changed and what is open

- The switches were widened from 1 um to 4 um. Their drop at S fell from 0.30 V to 0.11 V at
  ss_cold, which gives CASC more room at DIV. At DIV 2.1 V ss_cold the error went from -0.0156%
  to -0.0103%.
- Raising MAIN's V_SD to 0.5 V helps at tt and ff_hot but not at ss_cold with DIV at 2.1 V.
- The remaining fixes change shared sizes or the DIV level. Either DIV is held at or below
  1.9 V at every corner (VDIVG from the bias sets it), or CASC gets a longer channel, for
  example 16 um / 2 um, which roughly doubles its gain.

## Trim device in triode

TRIM sees the same 0.475 V as MAIN but has 0.9 V of overdrive, so it works in triode. In the cell
its gm is 2.05 uA/V at tt, 2.40 uA/V at ss_cold and 1.69 uA/V at ff_hot, against 2.7 uA/V for
the diode-connected replica, and the cell gives 12.37 uA rather than 12.5 uA at VTRIM0. The trim
range is still wide (table below, one-cell scratch transient with CALG ramped slowly, schematic),
but the calibration loop gain is 25 to 40% lower than the replica suggests.

| corner | VTRIM0 | held node for +5% | held node for -5% | range over 0.3 V to AVDD |
|---|---|---|---|---|
| tt | 1.728 V | 1.407 V | 2.039 V | +18.3% to -9.5% |
| ss_cold | 1.399 V | 1.127 V | 1.673 V | +16.9% to -9.7% |
| ff_hot | 2.052 V | 1.662 V | 2.421 V | +18.3% to -9.1% |
