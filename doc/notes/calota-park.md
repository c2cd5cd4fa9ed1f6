# Calibration OTA: PARK and the handover

Between tracking phases the OTA follows PARK, a node on 0.2 pF (cap_cmim). PARK takes VTRIM0 while
`fast` is high and tracks CALG while both `fast` and `preset` are low. When `preset` rises at the end
of a slot it keeps the trim that the cell has just held, so the next refresh starts from the last
trim and not from VTRIM0. In a rotation that start error is the difference between neighbouring
cells (about 0.3% of I_U) instead of VTRIM0's distance from the trims.

## Operation

| phase | fast | preset | PARK | pair into the load mirror | load on CALG |
|---|---|---|---|---|---|
| START, PRESET | high | high | VTRIM0 | PRESET follower (1 uA) | 17 hold nodes |
| measure, hold | low | high | held | slot follower (10 uA) | the CALG wire |
| tracking | low | low | follows CALG | calibration pair (10 uA) | the cell in CAL |

`trk` falls and `preset` rises on the same clock edge. The OTA orders what follows that edge with
two rising-edge delays (rhigh into cap_cmim):

1. The cell's hold switch opens a few ns after the edge.
2. PARK's switch opens about 15 ns after the edge. By then the hold switch's kick on CALG has
   decayed, and the charge of PARK's own switch lands on CALG only after the cell is isolated.
3. The OTA hands over to the slot follower about 40 ns later still.

When `preset` falls both delays clear at once, so tracking starts on the edge.

The calibration pair and the slot follower keep their tail currents through a slot and only their
drains are steered, so the load mirror carries 5 uA a side in tracking and between tracking phases
alike. A dumped pair sinks into replicas of its loads: a diode sized as the second stage's input
device at 5 uA on the side that feeds `first`, and a copy of the degenerated mirror diode on the
side that feeds `mirror`. Its drains therefore wait at the levels they return to. The PRESET
follower runs at a tenth of that current, because it drives 17 pF. When `fast` falls the followers
change over, and a third delay keeps PARK on VTRIM0 for about 40 ns more.

In the rotation the Miller capacitors stay joined through `xswnarrow`, and the switch that joins
them while a follower runs (`xswfollow`) is held open. Only in the burst does it open and close
with the handover.

The sequencer must take `fast` low at the end of PRESET, as revision 2 of the plan says. With
`fast` high in the burst, PARK stays on VTRIM0 and the PRESET follower runs between tracking
phases, which brings back the handover steps below.

## Failures on the way

Scratch transient of bias, array and OTA at tt, schematic: PRESET for 12 clocks, two burst slots,
two rotation slots and two long rotation slots on cells 0 and 1, with about 0.3% of I_U added to
cell 1 (`build/scratch/park.sp`, not committed).

- PARK never tracked. The series pMOS of the NOR that enables PARK's switch had its gate and source
  swapped, so the switch stayed open and PARK kept VTRIM0. Rewired.
- PARK dropped by 37 mV at the handover. The follower pair's tail was switched on at the hold, and
  the step on its sources reached PARK through the gate capacitance. Its tail now runs always and
  its drains are steered.
- CALG moved by 55 mV at the handover and by 35 mV at the start of tracking, with a 1 uA follower
  that took most of the two clocks to recover. Switching the calibration pair's tail changed the
  load mirror's current from 6.5 uA to 0.5 uA a side, and the mirror's diode lagged its output.
  Held by the next cell, this started the refresh 50 mV from its own trim, worse than VTRIM0. The
  calibration pair now keeps its tail too, and the slot follower runs at its current.
- A refresh that had to move CALG up left 9.7% of its start error after 6 tracking clocks at
  ff_hot (0.031% of I_U), against 1.0% for one that moved down. As tracking started CALG fell
  by 7 mV (tt) to 15 mV (ff_hot) within about 100 ns. We first blamed the calibration pair's
  drains, which came back from the dump level near AVDD. Dumping them into one replica of the
  mirror diode changed nothing at ff_hot (9.6% up). The larger part was `xswfollow`, a 4 um pMOS
  whose gate rose with `swap_n` as tracking started. Its channel charge went into `first`, which
  in the rotation is one node with the Miller capacitors, and the second stage turned it into a
  fall of CALG. Holding it open in the rotation (a NAND of `swap` and `wide`) reversed the sign:
  the refresh that moved down now left 7.7% and the one that moved up 2.0%, because the drains
  of a pair dumped at the mirror's level pulled `first` down when they came back. Each side now
  has a replica of its own load (6.8% down and 4.1% up with 4 by 2 um loads, 6.0% and 4.2% with
  the final 4 by 1 um loads).
- The transient operating point of this deck failed at tt once the load mirror was degenerated
  ("timestep too small" at the bias core's pnpMPA), so the deck now ramps both supplies over 5 us
  from zero and holds PRESET until 17 us.

## Results

Same scratch transient (`build/park2/`, not committed). One mV on the held node is 0.017% of I_U
at tt (the added 42.5 nA moved the trim by 20.1 mV). Every refresh starts from PARK, which holds
the previous cell's trim to within 2 mV. The landed columns are the circuit before the dump
replicas and the gated `xswfollow`.

| quantity | tt, landed | tt, 4 by 2 um loads | ff_hot, landed | ff_hot, final |
|---|---|---|---|---|
| neighbour difference (cells 0 and 1), 0.34% of I_U | 20.1 mV | 20.1 mV | 24.6 mV | 24.6 mV |
| PARK after the hold, against the held node | -0.6 to -0.9 mV | -0.4 to -0.7 mV | +1.1 to +1.5 mV | +1.2 to +1.9 mV |
| CALG at the end of the measure clock, against PARK | +1.4 to +1.6 mV | +2.9 mV | +1.5 to +1.7 mV | +2.8 mV |
| hold step, cell current in % of I_U | 0.0004 to 0.0013 | 0.0004 to 0.0013 | 0.008 to 0.010 | 0.0084 to 0.0098 |
| residual after 6 tracking clocks, refresh moving down | 0.9%, 0.003% of I_U | 3.4%, 0.012% | 1.0%, 0.004% | 6.0%, 0.023% |
| residual after 6 tracking clocks, refresh moving up | 4.6%, 0.016% of I_U | 2.3%, 0.008% | 9.7%, 0.031% | 4.2%, 0.012% |
| OTA supply, tracking and measure | 38.9 uA | 38.8 uA | 43.0 uA | 43.0 uA |
| OTA supply, PRESET | 29.1 uA | 29.1 uA | 32.2 uA | 32.2 uA |

The two directions are now close at tt. At ff_hot the refresh that moves down still leaves 6.0%,
because the rotation crossover is lowest there (0.46 MHz) and 6 clocks at that crossover leave
about 6% of a first-order step. It misses the 5% aim and the 0.02% share of the calibration
error budget by a little. A higher crossover at ff_hot needs a smaller spread over the corners,
which the degeneration sets (calota-narrow-loop.md). The ss_cold transient and the tt transient
of the final circuit have not been run.

## Droop bench

The droop bench keeps the bias's `fast` high as before and drives the OTA's own `fast` low after
PRESET, so that PARK follows the trim and CALG is parked there after the hold, as in a rotation
slot. `signoff sim` droop at ff_hot, schematic: droop_pct 0.00112 (held node +81 uV over 50 us,
cell 13.789 uA), the same as with the landed OTA.
