# Droop bench

The droop bench (`benches/droop.sp`) wires the bias, array, divider, OTA and I-V stage as
`caldac_top` does, with the real 10 kOhm and 50 pF load. The one change is a 0 V source between the
array's CAL port and the CAL net, which reads the current of the cell in calibration directly. The
16 other CAL switches are open and add only their leakage, so no R_cal value enters the figure.
Bench sources drive every logic input at DVDD level through 2 kOhm with 0.2 ns edges.

## Stimulus

The roles are those of code 2047 throughout: cell 0 in CAL, the spare (16) in role 0 on S with cells
1 to 7, the feeder (15) on DIV, cells 8 to 14 in DUMP and every divider bit low. `pd_n` and `fast`
stay high.

| time (us) | preset | wide | trk0 | trk1 to trk16 |
|---|---|---|---|---|
| 0 to 3 | high | high | high | high |
| 3 to 7 | low | high | high | low |
| 7 to 8.5 | low | low | high | low |
| 8.5 to 59.6 | high | low | low | low |

Cell 0 is held at 8.5 us, at the rotation bandwidth and with the OTA parked, as the sequencer does
at the end of a slot. The current is averaged over 0.2 us at 9.5 us and again 50 us later, and
`droop_pct` is the change in % of I_U = 12.5 uA.

Every trk is high at time 0, so every held node has a DC path and the operating point needs no
rshunt. rshunt was left out because it would leak from the node that the bench measures.

## Results

All figures come from the schematic with reltol = 1e-6, vntol = 1 nV and abstol = 1 fA.

| run | cell current (uA) | held node drift (uV) | droop_pct |
|---|---|---|---|
| `signoff sim` droop, tt | 12.511 | 0 | 0 |
| `signoff sim` droop, ff_hot | 13.805 | +82 | 0.00112 |
| scratch copy at ff_hot, reltol = 5e-7 | 13.805 | +82 | 0.00112 |

Halving reltol leaves the ff_hot figure unchanged in all three printed digits (the two end currents
agree to seven digits between the runs), well inside the 10% allowed. At tt the held node moves by
less than the 1 uV that the bench prints, so the two currents are equal.

The cell current at ff_hot is 10% above I_U because IREF follows the bias current, which rises as
rppd falls at bcs. The figure is still normalised to 12.5 uA.

A run takes 107 CPU seconds at tt and 115 at ff_hot.
