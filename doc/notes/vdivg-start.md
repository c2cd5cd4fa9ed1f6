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
saw VCM settle after bias_ok at tt. It was therefore released with the core's own `sense_n`,
before the delay that makes bias_ok, until the next section.

## Again, with an earlier bias_ok

With the start-up that senses R1 and a bias_ok that waits only for the core, bias_ok came 1.45 us
earlier at tt, and the burst with it. The top deck then read linearity 0.576 LSB at tt and 0.479
at ss_cold and printed no wake figure at tt, because the code-0 level after the burst sat 0.52 LSB
above its level after the first rotation pass.

- A scratch copy of the top deck at tt with the held gates saved showed cells 0 and 1 held 6.0
  and 7.5 mV away from their trims after the first pass, and every other cell within 0.1 mV. The
  same copy with the first-cut bias had every cell within 0.2 mV.
- A 9 us copy with VDIVG, DIV, VBC and the cells' inner nodes saved showed the failure of this
  note's first section once more. VDIVG had been dragged 2 V above its level, fell at about
  0.16 V/us and reached it only 6.3 us after enable, while VBP sagged by up to 0.44 mV. The first
  trim now came at 4.4 us, inside that window. With the first-cut bias it had come at 6.0 us,
  just after it, which is why the earlier release at `sense_n` had seemed enough.
- With the boost held until bias_ok (the same copy, `okb_h` on the switch), VDIVG never rose
  above its level, sat 0.4 to 0.7 V below it until bias_ok and was back within 0.2 mV 2.2 us
  later. VBP stayed within 10 uV from 3 us after enable. Three whole top decks then read
  linearity 0.108, 0.134 and 0.144 LSB and wake 22.79, 21.62 and 22.46 us at tt, ss_cold and
  ff_hot.
- On its own the startup bench then saw VDIVG reach 0.02% 2.2, 3.4 and 2.5 us after bias_ok at
  tt, ss_cold and ff_hot, against a first trim 2.28 us after bias_ok. A boost of 8 uA instead
  of 25 uA came back faster (1.6, 2.8 and 1.9 us) but let VDIVG ride up by 0.56 V at tt and
  1.0 V at ss_cold in 9 us copies of the top deck.

The boost now holds until bias_ok, and PRESET lasts 20 clocks, so the first trim comes 3.58 us
after bias_ok. The ngate kick at the release recovers within 0.25 us, long before the first trim.
