# Code changes inside a calibration slot

After the VDIVG and VTRIM0 fixes the top bench at tt still read 0.46 LSB of linearity and left the
final code-0 level 0.93 LSB from the first one, while ss_cold and ff_hot read about 0.1 LSB.

## Cause

A scratch copy of the top deck at tt (schematic, 52 us, every held gate, CALG, CAL, VCMC, VTRIM0
and OUT saved) showed the burst trims within 0.1 mV of each other (1729.67 to 1729.77 mV, the
spread being droop in order of trimming). Cell 10's rotation slot ran from 30.8 to 32.1 us, and
the bench changed CODE from 0 to 4095 at 31.3 us. While OUT slewed by 2 V, fifteen cells left S
for DUMP, CAL and VCMC moved by up to 1.5 mV and VTRIM0 by 8 mV, and the loop chased the kick:
the held gate went to 1766 mV, then 1688 mV, and was held at 1705.7 mV, 24 mV from the others.
That is 0.56% of I_U, 1.4 LSB whenever cell 10 is on, until its next refresh 43 us later.

LOAD comes every 16 clocks and a rotation slot lasts 8, so in steady rotation every new code lands
at the same phase of every other slot. Where that phase falls in the tracking clocks, every such
refresh takes part of the code step's kick with it, so the trims would follow the signal.

## Fix

The sequencer holds a loaded code back until the next slot boundary in BURST and ROTATE, where
the cell in CAL changes and the measure clock follows, so the kick has the measure clock and the
tracking clocks to settle before the next hold. In START and PRESET codes reach the cells at once.
The added latency is fixed for a given power-up in rotation, because 16 is two slots. During the
burst, whose slots are 6 clocks, it varies by up to 5 clocks, before READY.
