# Operating point of the closed calibration loop

pm_cal runs six AC analyses of the whole converter (burst, rotation and preset modes, voltage and
current injection each), and every AC run solves its own operating point. The deck now reaches
each of them by Newton iteration from nodesets taken from the PRESET operating point of the same
run. The transient operating point is switched off, so a mode that does not converge prints
no figure.

## Why the closed loop did not converge

We looked at the burst mode at tt in scratch copies of the generated deck (schematic).

- Newton from a cold start gives NaN within the first iterations, with or without nodesets on the
  loop and bias nets. The noise deck at ff_hot shows the same, so a cold Newton start is of no
  use in the whole converter.
- Dynamic gmin stepping stalls near 13 nS. We solved the circuit with 20 nS from every node to
  ground (`gshunt`) to see the branch it follows:

| node | gmin branch (20 nS) | solution |
|---|---|---|
| CALG | 0.181 V | 1.731 V |
| CAL | 2.768 V | 1.501 V |
| VCMC | 2.741 V | 1.501 V |
| VCMC buffer output | 0.689 V | 2.494 V |
| OTA `first` | 2.395 V | 2.368 V |
| OTA `sourcecal` | 1.045 V | 0.639 V |

- The conductance to ground pulls CALG low in the early steps, so cell 0 carries more than IREF
  plus the 2.5 uA that the VCMC follower can sink. CAL then drags VCMC up through R_cal, and the
  OTA's input pair sits in triode with its gates near 2.75 V and its source at 1.05 V. The first
  stage has no gain there, and the offset that the node conductances put on `first` holds DRIVE
  low. The branch ends near 13 nS, far from the solution, and the next step fails.
- Newton from nodesets on every net of the 20 nS solution did not converge without the added
  conductance. A transient in the burst mode (scratch copy at tt, 2 mA pulled from CALG for 2 us)
  took CAL to 2.84 V and VCMC to 2.81 V, the same region, and the loop came back by itself, with
  CALG within 1 mV of its level 3.4 us after the release. So the branch is no DC state of the
  circuit.
- Source stepping fails as well, where the bias start-up turns the core on.
- The PRESET state has no such branch (the pair is off and the follower drives CALG) and converges
  by gmin stepping at every corner we ran, with and without rshunt.

## False state of the bias core

ngspice's default transient operating point steps every source at t = 0. From that start the bias
settled in a second equilibrium (tt, scratch copy of the landed pm_cal, schematic).

| node | true state | false state |
|---|---|---|
| core_a, core_b | 0.737 V | 0.470 V |
| core_e | 0.683 V | 0.470 V |
| VCM | 1.502 V | 0.584 V |
| sense | 3.24 V | 3.16 V |

In the false state R1 carries almost nothing, the pnp devices barely conduct and each branch
current (about 0.97 uA, 39% of I_B) is set by R2 alone. The amplifier is balanced there, and
`sense` is high, so the start-up has already let go, because its trip point is about a sixth of
I_B. The PRESET operating point found by gmin stepping is the true state at every corner run here.
The deck still checks the unit mirror of the VCM leg (I_B, 2.5 uA) after the first AC run of each
mode and prints no pm_deg if it is off by more than 0.5 uA.

## The transient operating point of the landed deck

The landed deck ramped the supplies over 5 us and took the state at 20 us, with 1 MOhm keepers and
rshunt = 1e12. That state was not a DC solution. In the burst mode at tt it left VTRIM0 at
1.960 V against 1.731 V, because the 16 keepers put 16 pF of held gates on that line, and OUT at
1.541 V against 1.497 V, because the held gates of the cells on S followed VTRIM0. The loop
figures hardly moved (table below), but at ss_cold_high the same transient stopped with
timestep too small after 12 CPU minutes.

## What the deck does

- The PRESET state is solved first by ordinary gmin stepping (about 2,600 iterations).
- `benches/gen_pm_cal_nodesets.py` lists 309 nets of the blocks that no mode switches, and the
  control block copies their PRESET voltages into the parameters of `.nodeset` lines
  (`alterparam`, then `reset`), as the sequencer enters the burst from PRESET. Held gates, DUMP
  stacks, the start-up kick node, the OTA's input and follower pairs and the level shifters of the
  mode inputs are left out.
- Every AC run then converges by Newton in 100 to 400 iterations, so `itl1` is 1000 (the default
  of 100 was too few).
- The solver is KLU. Without a nodeset on the OTA's narrow Miller plate, which floats in the
  burst mode, KLU reported a singular matrix at an internal node of the off switch `xswfollow` at
  ss_cold_high, and the burst mode had no operating point. The plate now starts at its PRESET
  level (equal to `first`).
- rshunt is gone and the keepers are 1 GOhm. Their value no longer matters for the operating
  point.
- An AC run whose operating point fails makes no plot, so the deck compares plot names and prints
  no figure rather than reading the last plot. The transient operating point is off.

Two other versions were run on the way (`signoff sim`, schematic). With the default sparse solver
every corner converged, but the nodeset iterations cost about 100 ms each against 6 ms without
nodesets, and pm_cal took 212 CPU s at tt, 363 at ff_hot and 415 at ss_cold_high (commits 924c149
and dc4aff2, which differ only in a comment, on a machine shared with up to six other runs). A deck
that fell back from KLU to the sparse solver after a failed operating point printed its figure,
but signoff refused the run because ngspice had reported the aborted analysis.

In the PRESET state ngspice reports a singular matrix at `xota.casp` (ss_cold) or at an internal
node of a divider or bias device in the first Newton step, because the calibration pair's nodes
have no DC path while its tail switch is open. Gmin stepping then converges.

## Results

Schematic, `signoff sim` of pm_cal, one run each. The landed deck is commit 21f9a94 and the new
one commit e8bec30. CPU seconds are those of the ngspice process; the landed run shared the
machine with other runs, so its wall time of 281 s stands in for CPU.

| corner | deck | pm_burst_deg | fc_burst_hz | pm_rotate_deg | fc_rotate_hz | pm_preset_deg | fc_preset_hz | pm_deg | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt | landed | 72.827 | 1.8804e6 | 85.768 | 5.2104e5 | 60.274 | 4.991e5 | 60.275 | 281 (wall) |
| tt | new | 72.824 | 1.8805e6 | 85.767 | 5.2106e5 | 60.274 | 4.991e5 | 60.274 | 78 |
| ss_cold | new | 68.408 | 2.1561e6 | 84.658 | 6.0339e5 | 62.233 | 4.4176e5 | 62.233 | 41 |
| ff_hot | new | 76.444 | 1.4947e6 | 86.614 | 4.1374e5 | 58.994 | 5.4041e5 | 58.994 | 80 |
| ss_cold_high | new | 70.609 | 2.1893e6 | 85.280 | 6.0856e5 | 61.377 | 4.580e5 | 61.377 | 65 |
| ff_hot_low | new | 75.610 | 1.4480e6 | 86.381 | 4.0147e5 | 61.210 | 4.950e5 | 61.210 | 45 |
| ff_passives_wcs | new | 72.319 | 1.8727e6 | 85.674 | 5.1859e5 | 60.452 | 4.4596e5 | 60.452 | 89 |
| ss_passives_bcs | new | 73.443 | 1.8368e6 | 85.880 | 5.0966e5 | 60.541 | 5.5528e5 | 60.541 | 77 |

Run I of the landed deck gave pm_deg 62.2 at ss_cold and 59.0 at ff_hot, and took 257 and 210 s.
The new runs shared the machine with up to six other ngspice runs, and the same tt deck took
58 CPU s in a quieter moment (commit 753a11e, which lacks only the nodeset on the narrow plate
and has itl1 at 500). Commit 08cc791, which changes only the layout of the control block, gave
the same figures at tt in 85 CPU s. pm_cal is now within its 120 s budget at every corner.

## Tolerances

pm_cal runs at ngspice's default reltol (1e-3). We reran the new deck at tt with reltol 5e-4.

| figure | reltol 1e-3 | reltol 5e-4 |
|---|---|---|
| pm_burst_deg | 72.82415 | 72.82415 |
| fc_burst_hz | 1.880500e6 | 1.880500e6 |
| pm_rotate_deg | 85.76750 | 85.76750 |
| fc_rotate_hz | 5.210641e5 | 5.210640e5 |
| pm_preset_deg | 60.27426 | 60.27426 |
| loop_gain_preset_db | 93.16262 | 93.16261 |
| pm_deg | 60.2743 | 60.2743 |
| CPU s | 78 | 77 |

The figures agree to the printed digits, so the deck keeps the default reltol.

## Noise deck

The noise deck at ff_hot reached its operating point only through the transient fallback. Dynamic
gmin stepping got down to 2.2 pS and stopped. The held gates were tied to CALG through 1 TOhm, and
at ff_hot the hold switches' junctions leak more than such a tie can carry, so each held gate's DC
level hung on the balance of femtoamperes. With the ties at 1 GOhm in DC the point converges by
gmin stepping (1,921 iterations, scratch copy at ff_hot). The ties are now 1 GOhm in DC and a
noiseless 1 TOhm in AC, so their corner stays at 0.16 Hz and neither their noise nor CALG's reaches
the band. The noise sampled at the hold is the post script's hold term. The transient fallback is
off in that deck too.

Schematic, `signoff sim` of the noise deck of commit ebdad24, against run I of the landed deck
(wall seconds). The new runs' CPU seconds are those of the ngspice process.

| corner | noise_uvrms, landed | noise_uvrms, new | cal_density_pa, new | CPU s, landed | CPU s, new |
|---|---|---|---|---|---|
| tt | 529.6 | 529.3 | 3.96 | 68 | 57 |
| ss_cold | 510.1 | 510.0 | 3.53 | 484 | 537 |
| ff_hot | 557.3 (transient operating point) | 547.7 | 4.45 | 235 | 46 |

At ss_cold each of the three `.noise` runs reaches its operating point by gmin stepping, which is
where that corner's time goes. The CAL density at tt fell from 4.45 to 3.96 pA/rtHz, which was the noise
of cell 0's own tie, and the total hardly moved.

## Other points

- After an AC run, `@R[i]` returns the real part of the AC current, not the DC one. The operating
  point checks use device variables of the PSP models (`ids`, `vds`), which keep their DC values.
- signoff collects the blocks of a bench from the names of the instances, and a `_core` subcircuit
  does not name its block. Each deck names the block in an instance inside `.if (0)`, which ngspice
  skips.
- The keepers reach the held gates by hierarchical names (`xarray.xcell1.held`), and the nodeset
  list is written from the schematic's net names. Once the array is extracted the keepers must move
  to the extracted names and the generator must read the extracted netlist.
- The VCMC follower sinks only 2.5 uA, so a cell more than that above IREF lifts VCMC and CAL
  towards the OTA pair's triode region, and the loop then needs about 3.4 us to come back (the
  transient above), several burst slots. PRESET sets every held gate to VTRIM0 first, so in
  operation a cell enters CAL within its mismatch. No bench of the converter starts a slot from a
  held gate far below VTRIM0.

## pm_iv with the bias that senses R1

In run J (README) pm_iv printed no figure at tt. Its first code (4095) reached its operating point
through the supply ramp, and gmin stepping from that point then found OUT at 0 V at codes 2047
and 0, which the deck's level check rejects. ss_cold and ff_hot were unaffected (71.2 and
59.2 deg). Taking every code from the supply ramp alone gave 65.9 deg at tt and 59.2 at ff_hot,
but the ss_cold run had not finished its second code after 11 CPU minutes and was stopped. The
deck now keeps gmin stepping and seeks a code's point once more from the supply ramp only when
OUT is off its level. At tt that gave 73.3 deg (4095), 75.8 (2047) and 83.2 (0), one
`signoff sim` run of 160 s. The 2047 and 0 figures differ from the 65.9 deg of the ramp-only run,
and the two operating points were not compared, so which one the converter holds is still open.
