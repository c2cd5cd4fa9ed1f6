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

## At ff, 3.0 V, 85 C

At the crossed corner ff_hot_low (`benches/crossed.toml`) the startup bench of commit 375e58d
(schematic) printed no bias_start, because a line settled 3.74 us after bias_ok, 0.16 us after the first
trim, in the enable instance and in both ramps. A copy of that run that wrote VDIVG out showed
that VDIVG was the line: it came back from the boost's low of 0.19 V to 0.02% of 1.0468 V 3.73 us
after bias_ok in all three instances.

Cause: after the boost lets go, the replica pair alone lifts the 25 pF of divider gates, and at
1.56 uA its gm sets the last part of the approach; at 85 C the gm is lowest. A smaller undershoot
was not tried: the pair's current falls off steeply near the level, so the time is set mostly by
the pair's gm and little by how far the boost pulled VDIVG.

Two builds of a faster leg were run on the schematic, neither committed, and neither is in the
design:

| build | startup at ff_hot_low | what it lost |
|---|---|---|
| leg at 3.125 uA (64 replica units), follower twice as wide | VDIVG within 0.02% of 1.0403 V 2.33 us after bias_ok, last line 1.24 us before the first trim; bias_start met at the three locked and four crossed corners | the droop deck at ff_hot and at ss_cold_high failed its operating point (transient fallback stopped with NaN at the core's pnpMPA), and pm_iv at ss_cold_high ran 1,740 CPU s in its ramped transient operating point without finishing it |
| leg at 3.125 uA, follower width kept | stopped before it ended | VDIVG 35 to 45 mV lower over five corners (bias alone, `op`); in a whole check of this build, stopped once seen, pm_iv and the noise deck at tt found no operating point |

The first build's other runs gave the same wake as before at tt (24.09 us) and cal_spread
0.0209 to 0.0234 % over the three ff_hot samples. The operating points of these decks change
from failure to success with small changes anywhere in the converter (ff-hot-operating-point.md),
so a faster VDIVG waits until the decks find their points by a route that does not depend on
them. Until then the case stays listed in `signoff/pending` (crossed-startup-vdivg). A later
first trim would cost wake at every corner (one clock is 0.16 us), and the wake row has 0.9 us to
spare before the array is extracted.
