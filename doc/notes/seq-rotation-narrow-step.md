# Rotation refresh with a narrow tail

The rotation slot first tracked for four clocks with the wide loop and then for two with the
narrow one, so that the frozen loop noise would be that of the narrow bandwidth. In the first
whole-converter run at tt, OUT at code 0 drifted down by about 6 LSB over the first rotation
pass after READY, and INL at code 2047 read 2.2 LSB.

- Cause: a one-cell experiment (cell 0 in CAL with every other block real, tt, reltol 1e-5)
  gave 12.5108 uA after a burst slot and 12.5103 uA after four wide clocks of a rotation slot,
  but 12.5278 uA after the two narrow clocks that followed. Switching in the OTA's narrow
  compensation steps the trim by 0.14% of I_U, and two clocks at a 0.5 MHz crossover leave
  most of it. Fifteen cells refreshed that way move OUT by about 5 LSB.
- The same experiment shows why the rotation cannot start from the parked OTA with the narrow
  loop alone: closing the hold switch pulls the held node from 1.729 V to 1.663 V, toward
  VTRIM0, so every refresh starts again from the preset error.
- Fix: the sequencer keeps `wide` high for every tracking clock of a rotation slot, as in the
  burst. The narrow mode stays in the OTA and in the pm_cal bench, but the sequencer does not
  use it until the OTA can change modes without a step. The frozen loop noise is then that of
  the wide loop, which the noise bench must use for its hold term.
