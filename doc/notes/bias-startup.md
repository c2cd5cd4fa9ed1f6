# Bias start-up and bias_ok

The core is a current-mode bandgap. Two unit pMOS mirrors feed a 1x and an 8x pnpMPA, each node
shunted by R2, with R1 in series with the 8x device. A pMOS-input amplifier drives an nMOS gain
device into the mirror's diode, so the mirror gate is a low-impedance node and the amplifier output
carries the dominant pole (2 pF through 40 kOhm). I_B is 2.5 uA per branch. Every line is a ratio
of I_B, and every voltage line is I_B through rppd, so VCM, VCMC and IREF x R_f stay flat over
temperature.

## Start-up

The core also has a state near 39% of I_B (core nodes 0.47 V at tt) in which R1 carries almost
nothing and each branch current is set by R2 alone (pm-operating-point.md). A detector on a
mirror copy cannot tell that state from the true one, so the kick runs until two detectors agree:

- `sense` is a unit mirror copy against 3 MOhm of rhigh. It is low while the core is dead and
  goes high once the copy carries about a sixth of I_B.
- `ptat` compares the two ends of R1 with a pMOS pair of two units on core_b against one on
  core_e, loaded by an nMOS mirror and followed by a gain stage. The 2:1 ratio gives the pair a
  built-in offset (n Vt ln 2 in weak inversion), and the drop across R1 is Vt ln 8 in the true
  state (46 mV at ss_cold, 55 mV at tt, 65 mV at ff_hot in scratch copies of the startup bench), against almost
  nothing in the false state. The pair's tail is a half mirror copy, so the detector runs in the
  false state.

Two long pMOS lift the amplifier output while `sense` is low (about 5 uA) or `ptat` is low
(about 1.5 uA, more than the amplifier sinks at 39% of I_B). The VDIVG boost is released by
bias_ok (`okb_h`), as described below and in vdivg-start.md.

## bias_ok

`run` is high when the core runs (`sense` and `ptat`), `supply` is high and AVDD is not rising
(`steady`). bias_ok follows `run` through 390 kOhm and 8.9 pF, an inverter and the down shifter.
The delay only has to cover the core's settling to 0.02%, because the lines, VDIVG and VTRIM0
need only be within 0.02% at the first trim, which the sequencer makes 3.58 us after bias_ok
(two synchroniser clocks and the 20 clocks of PRESET).

`steady` comes from a ramp detector. avdd_lag follows AVDD through 2.5 MOhm and 1.44 pF (3.6 us),
and a pMOS from AVDD with its gate on avdd_lag pulls `ramp` up against 3 MOhm while AVDD runs
ahead by more than a threshold. A 10 us ramp at ss_cold (0.3 V/us) should lead by about 1 V (3.6 us times 0.3 V/us). The
detector draws no current while AVDD is steady.

bias_ok does not check the AVDD level. `supply` compares AVDD with `div_top`, a mirror copy into
774 kOhm that falls with AVDD, so it is high at any AVDD at which the core runs. The ramp detector
holds bias_ok only while AVDD rises faster than about 0.2 V/us, so on a slower ramp nothing holds
bias_ok low once the core runs. EN must therefore rise only once AVDD and DVDD are within their
ranges.

The down shifter's latch is set by a minimum hv pMOS from DVDD whenever `ok_h` is low. With DVDD
up and AVDD absent both pull-downs are off, and the latch used to keep its power-up state, so
bias_ok could start high. The pMOS makes an absent AVDD read as bias_ok low.

Power-down pulls VCM, VCMC (and CAL through R_cal), the amplifier tail and the VDIVG follower's
source to VSS, so no line or follower node of the bias sits between off devices. These
pull-downs and the detectors draw no current in power-down (power-down bench at ff_hot, 85 C:
4.118 uA for the whole IP against 4.116 uA in run I). Enabled, the start-up adds 1.75 uA (the
pair's tail and the gain stage), and the startup bench reads 90.4 uA for the bias at tt against
88.6 uA before.

## Startup bench

`benches/startup.sp` runs four instances of the bias with their loads (16 cells to S as one
m=16 instance, the divider's feeder cell and divider, the sinks, R_cal, the I-V input and the OTA
follower input) in one 24 us transient.

| instance | start | fast falls | checks |
|---|---|---|---|
| 1 | enable at 1 us, AVDD steady | 6 us after enable | core, bias_ok, lines |
| 2 | pd_n high, core held in the false state until 1 us | 6 us after the release | detectors, core, bias_ok |
| 3 | AVDD ramp of 10 us, pd_n high, bias_ok latch forced high | at 21 us | core, bias_ok, lines |
| 4 | AVDD ramp of 1 us, pd_n high, bias_ok latch forced high | at 21 us | core, bias_ok, lines |

In the ramp instances `fast` falls after the first trim of both, because bias_ok comes up to
12 us after the end of a 1 us ramp, and in the converter `fast` falls only at the end of the
burst.

Instance 2 starts with the core nodes at 0.47 V, the mirror and amplifier at the false state's
current and `sense`, `ptat` and the kick released, and three nMOS switches of the bench hold the
core nodes at 0.47 V until 1 us. Without the hold the devices' inner nodes, which start at zero,
pulled the core out of the state within 20 ns, and the first-cut start-up then recovered as well.
10 ns before the release the start-up must read the core as dead (`sense_n` high, so the kick
is on), and after it the core must start and settle by the first trim. The first-cut bias fails
this instance at tt: its `sense_n` reads 0 V in the held state (scratch run of the same bench with
the first-cut bias). After the release the first-cut core also started, so the state is not a
stable one in this bench, and the detector check is what tells the two start-ups apart. The
detectors were also checked at DC, with both core nodes held at 0.47 V by sources in a scratch
copy of the bias alone: at tt, ss_cold and ff_hot R1 dropped under 2 mV, `ptat` read low and
`sense_n` high, while the first-cut bias read `sense` high and `sense_n` low at all three
corners. The lines of instance 2 start from zero, which no real state does, so they are not
checked there. From the held state the kick runs until R1 carries current, so the core may
settle after bias_ok there, and is held to the first trim instead.

Each instance must meet every check, or the deck prints no t_start_us:

- the core (I_B x R2 from the core nodes) reaches 1% of final and settles to 0.02% before fast
  falls;
- bias_ok stays low from 10 ns (the time the `uic` start takes to resolve the latch) until the
  core has settled (instance 2: until the release), and its first rise comes after that;
- the cells' current on VBP, the IREF and IOFF currents, VCM, VCMC, VTRIM0 and VDIVG are within
  0.02% of final before fast falls and by the first trim (bias_ok + 3.58 us).

t_start_us is the worst of instances 1, 3 and 4, from enable or the ramp's end. The forced state's
start (t_false_us, from the release), bias_ok after enable and after the ramps, the last line
after enable and the smallest margin of the lines to the first trim are printed beside it.

## Results

Schematic, `signoff sim` of the startup bench of the final circuit (boost until bias_ok, PRESET
of 20 clocks) at the locked corners. Times are in us after enable (instance 1), after the release
(instance 2) or after the ramp's end (instances 3 and 4).

| corner | t_start_us | t_false_us | bias_ok | last line | bias_ok, slower ramp | margin to the first trim | bias current (uA) |
|---|---|---|---|---|---|---|---|
| tt | 0.89 | 0.83 | 2.09 | 4.30 | 8.32 | 1.37 | 90.4 |
| ss_cold | 1.15 | 0.91 | 2.60 | 5.97 | 11.03 | 0.21 | 81.8 |
| ff_hot | 0.80 | 1.01 | 1.68 | 4.21 | 5.66 | 1.04 | 100.2 |

The last line after enable is VDIVG at every corner, because its boost holds it low until
bias_ok (vdivg-start.md). Before this change the bench read bias_start 1.78, 1.89 and 1.75 us
(run I) and bias_ok 3.54 and 4.39 us after enable at tt and ss_cold (vtrim0-replica.md).

An earlier state of the same circuit (boost released with the core, PRESET of 12 clocks, the
false state forced without the hold) read bias_ok 2.09, 2.60 and 1.68 us and the last line 2.73,
3.89 and 2.65 us after enable at tt, ss_cold and ff_hot. The converter failed with it, because
VDIVG rode up with DIV in the converter and not in this bench (vdivg-start.md). At the crossed
corners that state passed at ss_cold_high, ff_passives_wcs and ss_passives_bcs and failed at
ff_hot_low, where VDIVG settled 0.10 us after its first trim.

## Failures met on the way

All figures below come from the schematic, in `benches/startup.sp` or scratch copies of it, at tt
unless a corner is named.

- **The start-up sensed the mirror, which runs in the false state.** `sense` alone let go at a
  sixth of I_B, and the state near 39% of I_B has every mirror at 0.97 uA, so a chip landing
  there stayed there. The start-up now also needs `ptat` from R1 (plan row C7).
- **The core rang after the kick.** With the kick held until `ptat`, the core overshot to about
  three times I_B, undershot into the region where R1 carries little (so `ptat` fell and kicked
  again) and reached 0.02% only 2.85 us after enable (2.90 at ss_cold, 2.91 at ff_hot), later
  than any bias_ok within 2.8 us could be. A resistor in series with the 2 pF dominant-pole
  capacitor puts a zero near the loop's crossover (2 MHz with 40 kOhm). In scratch copies with
  instances 1 and 2 the core settled 1.10 us after enable with 40 kOhm, 2.06 with 60 kOhm,
  2.67 with 80 kOhm and 4.13 with 120 kOhm, and 2.46 us with 4 pF and no resistor. The zero is
  two decades above the audio band.
- **bias_ok rose before a supply ramp ended, and the lines moved after it** (plan row C6). With a
  10 us ramp it rose 0.06 us after the ramp's end at tt and 1.41 us before it at ff_hot, while
  the slowest line reached 0.02% 3.3 and 1.6 us after the end. `steady` now holds `run` low while
  AVDD rises.
- **The ramp detector's edge kicked the lines.** Its first load was a 0.3 uA sink with its gate
  on ngate. When `ramp` fell, 5.9 us after the end of a 10 us ramp, VTRIM0 dipped by 7.6 mV and
  the cells' current by 0.1%. A 3 MOhm rhigh now loads `ramp`, and the lines after the 10 us
  ramp settle 3.57 us after its end.
- **Holding the VDIVG boost through a ramp pinned VDIVG.** With the boost released by `run`,
  which waits for `steady`, VDIVG sat at 0.24 V until the ramp detector let go and needed
  1.5 us more. It was then released with the core (`sense_n`), and is now released by bias_ok
  with a PRESET long enough for VDIVG to come back (vdivg-start.md).
- **bias_ok could start high while AVDD was absent** (plan row V2). The old bench read bias_ok's
  last rise, so a bias_ok high from DVDD's power-up passed. The latch is now set while `ok_h` is
  low, and the ramp instances start with it forced high and fail on any bias_ok before the core
  has settled.
- **Power-down pull-downs moved which spread sample stops.** With the pull-downs ff_hot spread
  sample 3 stopped in its transient operating point, and without them sample 1 did, while
  samples 2 and 3 reached it (ff-hot-operating-point.md). The pull-downs stay, because the
  fallback's outcome is not a property of these nodes.
- **A MIM capacitor's `.ic` did not hold.** cap_cmim puts its plate on an inner node, so an
  initial condition on the outer node was pulled back to zero at once. The bench sets both.
- Earlier failures, kept from the first cut: the kick into the mirror gate locked the core at a
  low current (the kick now lifts the amplifier output); the delay RC on `sense` itself held the
  comparator at its trip point (a buffer now drives it); `sense` floated during a supply ramp (the
  resistor to VSS defines it); bias_ok rose at 1.3 V of AVDD (the supply detector was added for
  it, but it does not check the AVDD level, as described under bias_ok); VCMC took more than 5 us
  (1 pF and a 2.5 uA tail); VDIVG took more than 8 us (the nMOS follower).

## Tolerances and CPU time

The deck runs at reltol 1e-4 with a 20 ns print step, which also caps the time step. The tt deck
of the earlier state (commit 58b5d44) was rerun by hand with reltol 5e-5. The final deck adds the
hold of instance 2 and 1 us of run, and was not rerun at the halved reltol.

| figure | reltol 1e-4 | reltol 5e-5 |
|---|---|---|
| t_start_us | 0.8958 | 0.8962 |
| t_false_us | 0.7836 | 0.7841 |
| t_bias_ok_us | 2.0873 | 2.0873 |
| t_lines_us | 2.7292 | 2.7294 |
| t_bias_ok_ramp_us | 8.3150 | 8.3151 |
| trim_margin_min_us | 1.638 | 1.638 |
| core settled after enable (us) | 1.326 | 1.326 |
| CPU seconds | 102 | 115 |

t_start_us moved by 0.0005 us against a margin of 4.1 us, so reltol 1e-4 stays. The same deck
took 96 CPU seconds at ss_cold and 99 at ff_hot, run by hand one at a time, against 150.

## Open issues

- **bias_ok window.** bias_ok comes 0.12 us after the core has settled at ff_hot and 0.20 us
  before the 2.8 us that the wake-up budget allows at ss_cold. The RC delay spreads with rppd and
  MIM while the core's settling does not, so a faster core would widen both margins.
- **VDIVG after the boost.** VDIVG needs 2.2 to 3.4 us after bias_ok to come back from its
  boost to 0.02%, which sets the PRESET length and costs 1.3 us of wake-up. A VDIVG leg of more
  current, or a boost that holds VDIVG near its level, would give that time back.
- **VDIVG at ss_cold.** The follower's gate must sit at 1.95 V plus a body-affected nMOS Vgs, about
  2.95 V, which leaves its mirror no headroom at AVDD = 3.0 V, so DIV reads 1.70 V at ss_cold
  against 1.91 V at tt.
- **bias_ok after a fast ramp** comes 5.3 to 12.1 us after the end of a 1 us ramp, because the
  ramp detector waits until avdd_lag is within a threshold of AVDD (startup bench, schematic, at
  the locked and crossed corners on commit eb2279e, whose bias_ok path the final circuit keeps).
  No row limits it.
- **Budget.** The startup bench reads 90.4 uA for the bias at tt (81.8 at ss_cold, 100.2 at
  ff_hot), 1.75 uA more than before, most of it in the IREF and IOFF diodes (12.5 uA each) and the
  VBP replica (11.25 uA).
