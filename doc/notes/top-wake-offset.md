# Code-0 level moving after READY

In the top bench at tt (schematic, reltol 1e-5, the run with the rotation on the wide loop), READY
came 21.1 us after EN and the linearity figures were met, but the code-0 level in the clocks
after READY sat 0.6 LSB above the code-0 level at the end of the run. The wake row needs it
within 0.5 LSB, so no wake figure could be given from a code-0 segment that ended at 25 us.

- What was read: in an earlier spread run at tt (the same converter, before the rotation change),
  the first-pass readouts of the burst-calibrated cells agreed within 0.02 mV of each other,
  except cells 0 and 1, the first two of the burst, which read 0.18 mV and 0.10 mV lower. With
  R_cal of 9.9 kOhm that is 0.14% and 0.08% of I_U, together about 0.56 LSB on OUT, which matches
  the offset. Both cells are refreshed again only at the end of the first backward pass.
- Likely cause: a bias line, or the reference current that the first cells are trimmed against,
  is still moving by about 0.1% when the burst starts, 1.6 us after bias_ok. The start-up bench
  shows every line within its settling band 0.13 us before bias_ok at tt, so the band is wider
  than the 0.02% that calibration needs. This is not yet confirmed by a run that delays the burst.
- Bench change: the top bench now holds code 0 until 46.9 us, past the first rotation pass, so
  a wake-up that only settles once the first cells are refreshed again is still measured rather
  than left without a figure.
- Next step: make bias_ok follow line settling to 0.02%, or hold START for a fixed time after
  bias_ok, and compare the first-pass readouts of cells 0 and 1 with the others.

## Outcome

The offset came from VDIVG falling through the first burst slots (vdivg-start.md), made worse at
some corners by VTRIM0's distance from the trims (vtrim0-replica.md) and by code steps landing in a
slot (code-change-in-slot.md). With all three fixed and a 12-clock PRESET, the top bench met the
wake row at every corner on the schematic, and the code-0 segment now ends at 30 us.
