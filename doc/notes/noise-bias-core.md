# Bias noise at OUT

In the noise bench at tt (`signoff sim` noise, schematic), `.noise` gives 464 uVrms at OUT from
20 Hz to 20 kHz against 60 uVrms for the whole row. Almost all of it comes from `caldac_bias`.

| output of a scratch `.noise` run in the same deck and state | uVrms, 20 Hz to 20 kHz |
|---|---|
| v(OUT) | 464 |
| v(VCM) | 422 |
| v(OUT, VCM) | 159 |

The spectrum at OUT is mostly flicker (42 uV/rtHz at 20 Hz, 1.5 uV/rtHz at 20 kHz). Sorted by
device, the largest contributions are the core amplifier's load pair (xampma, xampmb) and input pair
(xampa, xampb), the core mirror (xpb, xpa), the nMOS reference (xnref, xnrefp) and the VCM mirror
(xvcmp). The I-V stage gives about 8 uVrms and the array about 18 uVrms.

## Cause

Every line is I_B times a resistor. The core amplifier holds its two inputs equal, so its input
noise v_n appears across R1 (about 57 kOhm) and I_B moves by v_n / R1. VCM, which is I_B through
600 kOhm, moves by about ten times v_n. VCM feeds the I-V stage's + input with unity noise gain, and
the 0.15 pF on VCM filters nothing in the band. The same I_B noise also reaches IOFF and VBP, which
is why OUT against VCM still reads 159 uVrms.

## Open

The bias is not changed here. VCM needs a filter well below 20 Hz, or a source that does not carry
I_B's noise, and the core amplifier needs far less flicker (larger devices). The noise row cannot
be met until then.
