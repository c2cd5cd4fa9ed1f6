# Bias start-up and bias_ok

The core is a current-mode bandgap. Two unit pMOS mirrors feed a 1x and an 8x pnpMPA, each node
shunted by R2, with R1 in series with the 8x device. A pMOS-input amplifier drives an nMOS gain
device into the mirror's diode, so the mirror gate is a low-impedance node and the amplifier output
carries the dominant pole. I_B is 2.5 uA per branch. Every line is a ratio of I_B, and every
voltage line is I_B through rppd, so VCM, VCMC and IREF x R_f stay flat over temperature.

Start-up and bias_ok share one detector. A unit mirror copy drives `sense` against a 3 MOhm
high-ohmic resistor. While the core is dead, `sense` is low and a long pMOS lifts the amplifier
output. Once the copy carries about a sixth of I_B, `sense` goes high and the kick stops. `run` is
`sense` and a supply detector (AVDD above about 2.7 V). bias_ok follows `run` through a 500 kOhm,
8.9 pF delay.

## Failures met on the way

All figures below come from the schematic, in `benches/startup.sp` or scratch copies of it.

- **The kick into the mirror gate locked the core at a low current.** The first kick pulled the
  mirror gate down directly. The core overshot, the amplifier output railed low, and when the kick
  let go the amplifier had to slew back from VSS while its own tail current collapsed (tt). The
  kick now lifts the amplifier output instead, so the amplifier is already near its operating point
  when it takes over.
- **The delay RC held `sense` at its trip point.** With the RC hung on `sense` itself, its
  charging current (up to 3 uA) exceeded the 2.5 uA mirror copy. `sense` sat near 1.2 V, the kick
  stayed half on and the core wandered (tt). A CMOS buffer now drives the RC.
- **`sense` floated during a supply ramp.** A mirror-ratio comparator has no defined state at zero
  current. During the 10 us ramp `sense` followed AVDD at about 0.6 x AVDD, the kick was too weak
  to start the core, and the core only started after the ramp ended (tt). A resistor to VSS now
  defines `sense` when the core is dead and also makes the trip current absolute.
- **bias_ok rose at 1.3 V of AVDD during the ramp.** The logic on `run` works at any supply. We
  added the supply detector, a wide pMOS from AVDD with its gate at the 1.95 V divider reference.
- **VCMC took more than 5 us to come up.** The buffer's 3.75 pF dominant-pole capacitor slewed at
  0.33 V/us from VSS (tt). The buffer now has 1 pF and a 2.5 uA tail, and the output capacitor is
  0.5 pF so that the output pole stays well above the loop.
- **VDIVG took more than 8 us.** The divider gates are about 25 pF, and the 5 uA reference leg
  could not charge them (0.41 V after 7 us at tt, target 1.06 V). An nMOS follower now drives the
  replica's source.
- **The operating point of the bench did not converge.** An idle instance in power-down together
  with a dead instance at AVDD = 0 gave NaN. The bench starts with `uic`, which is also the true
  state of the ramp case.

## Open issues

- **bias_ok window over corners.** Instance 1 of the startup bench gives the following figures.

  | corner | lines settled (us) | bias_ok (us) |
  |---|---|---|
  | tt | 2.63 | 2.76 |
  | ss_cold | not printed | 3.42 |
  | ff_hot | 2.62 | 2.22 |

  An RC delay spreads by about 25% between ff_hot and ss_cold, while the lines take about 2.6 us
  at every corner. A fixed delay therefore cannot meet both limits. The lines must settle by about
  1.8 us, or bias_ok must sense settling directly, for example by comparing each filtered gate with
  its core node.
- **VDIVG at ss_cold.** The follower's gate must sit at 1.95 V plus a body-affected nMOS Vgs, about
  2.95 V. That leaves no headroom for its mirror at AVDD = 3.0 V, so DIV reads 1.70 V at ss_cold
  against 1.91 V at tt.
- **Budget.** The bias draws 73 uA at tt, against about 60 uA in the plan. Most of it goes to the
  IREF and IOFF diodes (12.5 uA each) and the VBP replica (11.25 uA). These are sized for settling
  within the bias_ok window.
- **bias_ok in a supply ramp** rises about 1 us before the 10 us ramp ends at tt, at about 3.1 V.
  The lines are in regulation there but still move with AVDD.
