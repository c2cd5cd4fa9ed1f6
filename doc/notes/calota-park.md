# Calibration OTA: PARK and the handover

Between tracking phases the OTA follows PARK, a node on 0.2 pF (cap_cmim). PARK takes VTRIM0 while
`fast` is high and tracks CALG while both `fast` and `preset` are low. When `preset` rises at the end
of a slot it keeps the trim that the cell has just held, so the next refresh starts from the last
trim and not from VTRIM0. In a rotation that start error is the difference between neighbouring
cells (about 0.3% of I_U) instead of VTRIM0's distance from the trims.

## Operation

| phase | fast | preset | PARK | OTA input | load on CALG |
|---|---|---|---|---|---|
| START, PRESET | high | high | VTRIM0 | PRESET follower (1 uA) | 17 hold nodes |
| measure, hold | low | high | held | slot follower (10 uA) | the CALG wire |
| tracking | low | low | follows CALG | calibration pair (10 uA) | the cell in CAL |

`trk` falls and `preset` rises on the same clock edge. The OTA orders what happens after that edge
with two rising-edge delays (rhigh into cap_cmim):

1. The cell's hold switch opens a few ns after the edge.
2. PARK's switch opens about 15 ns after the edge. By then the hold switch's kick on CALG has
   decayed, and the charge of PARK's own switch lands on CALG only after the cell is isolated.
3. The OTA hands over to the slot follower about 40 ns later still.

When `preset` falls both delays clear at once, so tracking starts on the edge.

Every input pair keeps its tail current through a slot and only its drains are steered, so the load
mirror carries 5 uA a side in tracking and in the slot follower alike. The PRESET follower runs at a
tenth of that current, because it drives 17 pF. When `fast` falls the followers change over, and a
third delay keeps PARK on VTRIM0 for about 40 ns more.

## Failures on the way

Scratch transient of bias, array and OTA at tt, schematic: PRESET for 12 clocks, two burst slots,
two rotation slots and two long rotation slots on cells 0 and 1, with 37.5 nA (0.3% of I_U) added
to cell 1 (`build/scratch/park.sp`, not committed).

- PARK never tracked. The series pMOS of the NOR that enables PARK's switch had its gate and source
  swapped, so the switch stayed open and PARK kept VTRIM0. Rewired.
- PARK dropped by 37 mV at the handover. The follower pair's tail was switched on at the hold, and
  the step on its sources reached PARK through the gate capacitance. Its tail now runs always and
  its drains are steered.
- CALG moved by 55 mV at the handover and by 35 mV at the start of tracking, with a 1 uA follower
  that took most of the two clocks to recover. Switching the calibration pair's tail changed the
  load mirror's current from 6.5 uA to 0.5 uA a side, and the mirror's diode lagged its output.
  Held by the next cell, this started the refresh 50 mV from its own trim, worse than VTRIM0. The
  calibration pair now keeps its tail too, and the slot follower runs at its current, so the
  mirror current stays at 5 uA a side.

## Results

Same scratch transient, final circuit, tt.

| quantity | value |
|---|---|
| neighbour difference (cells 0 and 1) | 6.15 mV on the held node, 0.30% of I_U |
| PARK after the hold, against the held node | -1.1 to -1.3 mV |
| CALG at the end of the measure clock, against PARK | within 2 mV |
| hold step on the held node | +0.02 to +0.04 mV |
| cell error read in the hold clock | -0.2 to +1.7 nA |
| rotation start error (cell 0, cell 1) | +5.1 mV, -7.7 mV |
| residual after 6 tracking clocks (cell 0, cell 1) | -0.37 mV (7%), -0.83 mV (11%) |
| OTA supply, tracking and measure | 42.2 uA |
| OTA supply, PRESET | 32.4 uA |
