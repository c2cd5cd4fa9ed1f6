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
alike. The PRESET follower runs at a tenth of that current, because it drives 17 pF. When `fast`
falls the followers change over, and a third delay keeps PARK on VTRIM0 for about 40 ns more.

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
- The transient operating point of this deck failed at tt once the load mirror was degenerated
  ("timestep too small" at the bias core's pnpMPA), so the deck now ramps both supplies over 5 us
  from zero and holds PRESET until 17 us.

## Results

Same scratch transient, final circuit. One mV on the held node is 0.017% of I_U at tt (the added
42.5 nA moved the trim by 20.1 mV). Every refresh starts from PARK, which holds the previous
cell's trim to within 2 mV. The first burst slot starts from VTRIM0 plus the kick of the
followers' change at the fall of `fast` (+2 mV at ss_cold, +6 mV at tt, +10 mV at ff_hot).

| quantity | tt | ss_cold | ff_hot |
|---|---|---|---|
| neighbour difference (cells 0 and 1), 0.34% of I_U | 20.1 mV | 17.4 mV | 24.6 mV |
| PARK after the hold, against the held node | -0.6 to -0.9 mV | -1.4 to -2.0 mV | +1.1 to +1.5 mV |
| CALG at the end of the measure clock, against PARK | +1.4 to +1.6 mV | +1.2 to +1.6 mV | +1.5 to +1.7 mV |
| hold step, cell current in % of I_U | 0.0004 to 0.0013 | -0.0047 to -0.0052 | 0.008 to 0.010 |
| residual after 6 tracking clocks, start above the trim | 0.9%, 0.003% of I_U | 1.0%, 0.003% | 1.0%, 0.004% |
| residual after 6 tracking clocks, start below the trim | 4.6%, 0.016% of I_U | 2.6%, 0.010% | 9.7%, 0.031% |
| OTA supply, tracking and measure | 38.9 uA | 35.1 uA | 43.0 uA |
| OTA supply, PRESET | 29.1 uA | 26.3 uA | 32.2 uA |

Here "below" means that PARK sat below the cell's own trim, so the refresh must move CALG up. The
two directions differ because of what is left of the handover. As tracking starts the calibration
pair's drains return from the dump level to `first` and `mirror`, and their charge pulls CALG down
by 7 mV (tt) to 15 mV (ff_hot) within 100 ns before the loop turns it round. A refresh that must
move up starts that much further away. Dumping the pair at the level of `first` instead of near
AVDD would remove most of it. At ff_hot the worst case exceeds the 0.02% share that the
calibration error budget gives to rotation settling.

## Droop bench

The droop bench keeps the bias's `fast` high as before and drives the OTA's own `fast` low after
PRESET, so that PARK follows the trim and CALG is parked there after the hold, as in a rotation
slot. `signoff sim` droop at ff_hot, schematic: droop_pct 0.00112 (held node +81 uV over 50 us,
cell 13.789 uA), the same as with the landed OTA.
