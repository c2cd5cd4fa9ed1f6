# Noise estimate

The noise bench (`benches/noise.sp`) holds the whole converter at code 2047 in the measure phase of
a rotation slot. Cell 0 is in CAL with trk low and the OTA parked by `preset`, the spare takes role 0
on S with cells 1 to 7, the feeder is on DIV and every divider bit is low. `fast` and `wide` are low.
DC bench sources drive the logic inputs through 2 kOhm, and OUT carries the real load.

## Method

The deck makes two `.noise` runs in one operating point, with the default sparse solver:

- `v(OUT)` from 20 Hz to 20 kHz with a current probe at S as input. The output spectrum gives the
  transistor term, and the ratio of output to input noise gives the transimpedance R_f at 1 kHz.
- `v(CAL, VCMC)` from 10 Hz to 1 MHz with a current probe at CAL as input. The input-referred
  spectrum is the current noise at CAL from cell 0, IREF and R_cal. VCMC drops out, because the
  OTA compares CAL with VCMC.

`benches/post_noise.py` then adds two terms that `.noise` cannot see:

- Tracked term. Calibration follows the noise at CAL below the refresh rate, and all eight on-cells
  carry it. We take the CAL spectrum from 20 Hz to 20 kHz, times eight, times R_f.
- Hold term. Each refresh freezes the loop noise, sqrt(S_I,CAL x pi/2 x f_c) per cell, with S_I,CAL
  the mean-square density from the refresh rate (1/43 us) to f_c. We use f_c = 1.92 MHz, the highest
  crossover of the wide loop over the three corners in the calibration loop's phase-margin runs,
  because the rotation tracks with the wide loop (see seq-rotation-narrow-step.md), and add the
  eight on-cells in power.

The total is the RSS of the three terms and is an estimate.

## Held gates in the operating point

With trk low the held gates have no DC path. rshunt would pull them towards VSS and put every cell
far off its current, so each held gate is tied to CALG through 1 TOhm instead. The parked OTA then
holds them near VTRIM0 (11 mV above CALG at tt, from leakage). The tie's corner is 0.16 Hz with
1 pF, and `.noise` gives it 0.1 uVrms at OUT for each cell.

## What did not work

We first ran the loop terms with cell 0 tracking (preset low, trk0 high), so that the OTA's input
noise and the loop bandwidth would come from the simulation. The operating point of that state does
not converge in the whole converter at tt. Dynamic and true gmin stepping, source stepping and the
transient operating point all fail, with or without `.nodeset` on CALG, CAL and the held node, with
rshunt = 1e15, and with trk0 low. The parked state converges at once. So:

- the OTA's input noise is missing from both loop terms;
- the CAL spectrum holds cell 0's own noise, which calibration removes below the refresh rate, so
  the tracked term is overstated by that share;
- f_c is a fixed figure rather than this run's own.

## Results

Schematic, `signoff sim` noise at tt, 29 CPU seconds.

| term | uVrms |
|---|---|
| transistors at OUT | 464.6 |
| tracked, eight cells coherent | 161.7 |
| hold, eight cells independent | 126.6 |
| total (estimate) | 507.9 |

R_f reads 10.19 kOhm and the CAL density 4.45 pA/rtHz. The row allows 60 uVrms. The transistor
term is dominated by the bias, as described in the bias noise note.
