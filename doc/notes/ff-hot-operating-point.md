# Operating point of the mismatch decks at ff_hot

Every ff_hot sample of the spread bench stopped before its transient. Newton, gmin stepping and
source stepping failed, and the transient operating point then stopped with timestep too small,
reported at the core's pnpMPA, with every node at NaN. The ss_cold samples ran, and so did the
top deck at ff_hot, which is the same converter without mismatch.

## What the runs showed

We copied the deck of sample 1 and replaced the sequencer by 2 kOhm resistors to the levels of its
reset state (pd_n low, every control low), keeping the order of the instances so that each device
drew the same mismatch. The copy failed as the deck did. Every run below is an `op` of such a copy
on the schematic at ff_hot, with the bench's own options (reltol 1e-4, KLU, rshunt 1e12) and the
bias as it was before this change.

| change to the copy | result |
|---|---|
| none (seeds 1, 2 and 3) | Newton, gmin and source stepping fail |
| no mismatch on any device | dynamic gmin stepping converges (8 CPU s) |
| mismatch on rppd, MIM and HBT only | dynamic gmin stepping converges (9 CPU s) |
| mismatch on MOS only | fails |
| no mismatch on the array's devices (mm_ok=0), the rest as drawn | dynamic gmin stepping converges (5 CPU s) |
| no mismatch on the bias, the divider, the OTA or the I-V stage alone | fails |
| 1 GOhm from each of the 17 held trim gates to VSS | dynamic gmin stepping converges (5 CPU s) |
| 1 GOhm on each of 89 weakly defined nodes of the five blocks, held gates excepted | fails |
| CALG tied to AVDD by a source | dynamic gmin stepping converges |
| CALG pulled to AVDD by a pMOS in power-down (scratch copy of the OTA) | seed 1 by source stepping, seed 2 only through the transient operating point |
| rshunt 1e10 instead of 1e12 | dynamic gmin stepping converges (7 CPU s) |

The resistors and sources in the table were probes in scratch copies only.

Newton therefore fails on the held trim gates, not on the bias. While a cell holds, and in
power-down, its held gate sees only gates, a MIM capacitor and the junctions and channels of two
open switches and a dummy. CALG, which the OTA leaves floating in power-down, joins all 17 through
the open switches. The benches give every node 1 TOhm to ground (rshunt), which moves a held gate
by about 0.1 mV in a refresh interval. At 85 C on the fast corner the leakage into a held gate is
tens of pA and changes steeply with its voltage, and with mismatch each gate balances at its own
point, so Newton has no usable slope on 18 nodes.

The transient operating point is a separate matter, and there the bias was at fault. The bias_ok
down shifter had no defined state while AVDD was low (both pull-downs off), which the transient
operating point passes through as it ramps the supplies, and the warnings before the NaN named
its latch node. With the latch set while `ok_h` is low (bias-startup.md) and nothing else changed,
the whole deck of sample 1 reached its transient operating point (0.5 us run, 96 CPU s). It
still fails in one sample in three (below).

## Held gates in power-down

The held gates now have a DC path in power-down. Every trk is high in OFF and from reset, so each
hold switch is closed, and a minimum pMOS in the OTA (`xdriveoff`) ties CALG to AVDD while pd_n is
low, which also turns every trim off. START and PRESET keep every trk high, so the follower moves
the hold nodes from AVDD to VTRIM0 before the burst.

The benches do not see that path in their operating point. The co-simulated sequencer holds its
outputs low until its first evaluation, so at t = 0 every trk reads low and the hold switches are
open, and the held gates see only the open switches' leakage towards CALG at AVDD. With CALG tied
to AVDD, two of the three ff_hot samples of the first-cut bias converged by gmin or source
stepping, where none had. A sample that still falls back to the transient operating point does so
because of the co-simulation's start, not because of a node of the circuit without a DC path.
With the sequencer's outputs as the logic drives them in OFF, every held gate sits on AVDD through
a closed switch.

## Runs with the bias of this change

Schematic, bias of commit abb8633, whose circuit is the one committed. The short runs are hand
copies of each deck with the transient cut to 0.5 us or with `op` alone, one at a time.

| deck | corner | operating point | CPU s |
|---|---|---|---|
| top, 0.5 us | tt, ss_cold, ff_hot | dynamic gmin stepping | 12, 14, 15 |
| spread samples 1 and 2, 0.5 us | ss_cold | dynamic gmin stepping | 14, 15 |
| spread sample 3, 0.5 us | ss_cold | transient operating point | 95 |
| noise, `op` | tt, ss_cold | dynamic gmin stepping | 30, 152 |
| noise, `op` | ff_hot | transient operating point | 97 |
| spread samples 1 and 2, whole | ff_hot | transient operating point | about 1200 each |
| spread sample 3, whole | ff_hot | transient operating point stopped, NaN | under 60 |

The whole ff_hot spread runs (`signoff sim ... spread --corner ff_hot -j 1`, 2452 CPU s for the
three) gave cal_spread 0.0211% and 0.0201% and uncal_spread 0.139% and 0.141% for samples 1 and
2, against 0.06% for cal_spread. Sample 3 stopped in its transient operating point with timestep
too small and every node at NaN, after singular-matrix warnings at inner nodes of the I-V stage's
R_f and nulling resistor (rppd). Without the bias's four power-down pull-downs, in 0.5 us copies,
samples 2 and 3 reached their transient operating point and sample 1 stopped in the same way. A whole
hand run of sample 3's deck without the pull-downs (1057 CPU s, post script run by hand) gave
cal_spread 0.0180% and uncal_spread 0.162%. The fallback thus depends on details that have nothing
to do with the nodes it stops at, and with the committed bias the row has two of its three
samples at ff_hot.

At ff_hot the noise deck's transient operating point left OUT at 1.593 V against 1.499 V at tt.
Its held gates are tied to CALG through 1 TOhm, which the fallback's 10 us cannot settle, so that
point is not the DC one. The noise deck is not part of the bias, and this is recorded here only.

## Runs with the held gates on CALG

Schematic, whole `signoff sim` runs of the spread bench at ff_hot, three samples each.

| circuit | sample 1 | sample 2 | sample 3 |
|---|---|---|---|
| first-cut bias, trk high in OFF and CALG on AVDD | source stepping, 0.0508 to 0.0543 % over the three samples | transient operating point | gmin stepping |
| bias of this change, trk high in OFF and CALG on AVDD, PRESET 12 | transient operating point, 0.0200 to 0.0212 % over the three samples | source stepping | source stepping |
| final circuit (VDIVG boost until bias_ok, PRESET 20) | transient operating point stops, timestep too small | 0.0195 % | 0.0196 % |

In the final circuit sample 1's transient operating point stopped after singular-matrix warnings at
the bias_ok down shifter and at an inner node of the I-V stage's R_f, the same nodes at which the
second row's sample 3 had stopped without the bias's power-down pull-downs. A copy of that deck
with a nodeset of AVDD on every held gate failed in the same way, so the start for the held gates
alone does not settle it. The row keeps its place in `signoff/pending` until the operating point
of every sample converges. The ss_cold samples of the final circuit read 0.017 to 0.021 %.

## Every trk high while RST_N is low

The bench's start was still not the logic's: in reset the sequencer holds every trk high and
every other output low, but the co-simulated sequencer drives every output low until its first
evaluation, so the operating point saw the hold switches open. `benches/gen_seq_shell.py` now
ORs each trk with RST_N low in the shell, so the top, spread and power-down decks start with the
hold switches closed, as the logic leaves them. After reset the trk lines are the sequencer's
own, which are high in OFF, and in a 0.5 us copy at ff_hot trk0, trk5 and trk16, the three
read, stayed at DVDD through the release at 0.3 us.

Copies of the spread deck of commit 375e58d cut to 0.5 us, schematic, one at a time:

| shell | corner | sample 1 | sample 2 | sample 3 |
|---|---|---|---|---|
| trk from the co-simulation alone | ff_hot | transient operating point stops, timestep too small (66 CPU s) | not run | not run |
| trk high while RST_N is low | ff_hot | transient operating point (30 CPU s) | source stepping | source stepping |
| trk high while RST_N is low | ss_cold | dynamic gmin stepping | dynamic gmin stepping | dynamic gmin stepping |

Newton and gmin stepping still fail at ff_hot, so a sample may still reach its point only through
the transient fallback.

In run O, the whole check of commit 934c9a6 (README), every spread sample reached its operating
point and printed cal_spread: ff_hot sample 1 through the transient fallback, samples 2 and 3 by
source stepping, and the three ss_cold samples by dynamic gmin stepping. cal_spread read 0.0217,
0.0206 and 0.0234 % at ff_hot and 0.0170, 0.0212 and 0.0176 % at ss_cold, against 0.06 %. The top
decks reached theirs by dynamic gmin stepping at tt and ss_cold and by source stepping at ff_hot.
signoff notes that the spread bench used the transient fallback, in which a node may float or be
unsettled: sample 1's held gates sit on CALG through closed switches there, and its cal_spread
lies between those of samples 2 and 3.
