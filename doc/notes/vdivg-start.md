# VDIVG at start-up and the first burst trims

The first two burst cells were trimmed about 0.1% of I_U away from the others, and the code-0
level moved by 0.4 to 0.5 LSB when the first rotation pass refreshed them near 43 us. That kept
the wake row from being met at every corner.

## Cause

Scratch copies of the top deck at tt (schematic, 8.5 to 30 us, extra nodes saved) showed:

- The held gates of cells 1, 2, 5 and 16 settled at 1.7294 V and cell 0's at 1.7393 V, with no
  mismatch in the deck. The same happened with every trk high from START and with trk high in
  PRESET alone, so the hold nodes' starting point was not the cause.
- VBP fell steadily by 0.47 mV from 5.1 to 7.1 us and jumped back at 7.4 us. Cell 0 was trimmed
  in that window, so it held a trim for a VBP 0.4 mV low.
- In the same window VDIVG fell from 2.9 V to 1.09 V and DIV from 3.27 V to 1.92 V. At start-up
  the follower leg overshoots, the feeder's current lifts DIV with no path through the divider,
  and the divider's gate capacitance drags VDIVG to near AVDD. Only the 1.56 uA leg (xdivs)
  pulls VDIVG back, which takes about 4 us. While DIV ramps, the feeder cell's main device (with
  its cascode crushed) couples a displacement current into VBP, and the 20 kOhm filter and the
  replica diode turn it into the 0.4 mV offset. VBC drifted by 20 mV in the same window.

## Fix

A sink of sixteen times the VDIVG leg's current (25 uA) helps until the core runs (the bias's
`sense_n`), about 1 us before bias_ok. In the same scratch deck with the boost held until bias_ok,
VDIVG reached 1.0859 V by 6.0 us, before the burst at 6.3 us, VBP held at 2.18902 V through the
first slots, and cells 0, 1 and 2 held 1.72946, 1.72947 and 1.72947 V. The boost overshoots VDIVG
to about 0.3 V and the leg lifts it back in about 2 us.

Releasing the boost at bias_ok itself kicked ngate just as bias_ok rose, and the startup bench then
saw VCM settle after bias_ok at tt. It now lets go with the core's own `sense_n`, before the delay
that makes bias_ok.
