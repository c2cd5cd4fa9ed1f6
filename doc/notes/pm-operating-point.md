# Operating point of the closed calibration loop

With the calibration loop closed through a cell in CAL (burst and rotation modes of pm_cal), Newton
fails on the whole converter at tt. Dynamic and true gmin stepping and source stepping all fail,
with or without nodesets on the bias core and the loop nodes, with more iterations and with looser
tolerances. The same converter converges at once with the loop open (trk0 low) or in the PRESET
state, and with a nodeset on every node taken from a good solution. The difficulty is therefore the
starting point, not a missing solution.

## False state of the bias core

ngspice then falls back to a transient operating point, which by default steps every source at
t = 0. From that start the bias settled in a second equilibrium (tt, scratch copy of pm_cal,
schematic).

| node | true state | false state |
|---|---|---|
| core_a, core_b | 0.737 V | 0.470 V |
| core_e | 0.683 V | 0.470 V |
| VCM | 1.502 V | 0.584 V |
| sense | 3.24 V | 3.16 V |

In the false state R1 carries almost nothing, the pnp devices barely conduct and each branch
current (about 0.97 uA, 39% of I_B) is set by R2 alone. The amplifier is balanced there, and
`sense` is high, so the start-up has already let go, because its trip point is about a sixth of
I_B. The start-up bench does not reach this state from EN or from a 10 us ramp, but a DC solution
with the start-up released exists, and the start-up bench should cover a faster ramp. The bias
block is unchanged here.

## What the benches do

- The control block sets `optran` so that the transient operating point ramps the supplies over
  5 us and runs for 20 us. This reaches the true state at tt, ss_cold and ff_hot. A 3 us ramp over
  10 us stopped with "timestep too small", so the ramp is not shortened further.
- The keepers on the floating held gates are 1 MOhm rather than 1 GOhm. A transient operating
  point is the state at its last step, and a 1 GOhm keeper on 1 pF had not settled (CALG read
  1.7385 V against 1.7306 V, and OUT 1.59 V).
- Each mode checks the unit mirror of the VCM leg (I_B, 2.5 uA) after the first AC run and prints
  no pm_deg if it is off by more than 0.5 uA. pm_iv checks OUT at each code instead.
- pm_cal also sets `rshunt=1e12`. Without it (and with 1 GOhm keepers) the transient operating
  point failed with a time step too small after 230 s.

## Other points

- After an AC run, `@R[i]` returns the real part of the AC current, not the DC one. The operating
  point checks use device variables of the PSP models (`ids`, `vds`), which keep their DC values.
- signoff collects the blocks of a bench from the names of the instances, and a `_core` subcircuit
  does not name its block. Each deck names the block in an instance inside `.if (0)`, which ngspice
  skips.
- The keepers reach the held gates by hierarchical names (`xarray.xcell1.held`). Once the array is
  extracted these nets must keep their names, or the keepers must move to the extracted names.
