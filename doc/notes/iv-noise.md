# I-V converter noise

The converter's own noise reaches OUT with unity noise gain in the audio band, because S has no
resistive path to ground. The pMOS input pair is large (720 um2 a device) to hold its flicker
down, and the nMOS mirror under it is long (L = 6 um).

## Bias mirror flicker

With the class-AB bias mirrors at L = 2 um, `.noise` (20 Hz to 20 kHz, mid-scale, tt, schematic)
gave 11.7 uVrms at OUT. The largest terms were the 10 uA sink at the nMOS output gate and its
reference diode (7.4 and 5.2 uVrms), then the 10 uA source into the pMOS gate. These currents enter
the first-stage output directly, so their noise is referred to the input by the input pair's gm
alone.

We lengthened every bias mirror to L = 8 um at the same W/L. The current noise of a mirror at a fixed
current and W/L falls as 1/L^2, and the total at OUT fell to 5.6 uVrms, of which R_f contributes
2.6 uVrms. The opamp alone is 5.0 uVrms. The largest terms are now the nMOS mirror (2.6 uVrms each)
and the input pair (2.1 uVrms each).

The run was a scratch deck with the block, a 5 uA bench sink on IB_IV, 100 uA bench sources on S
and the 10 kOhm and 50 pF load, at AVDD 3.3 V.
