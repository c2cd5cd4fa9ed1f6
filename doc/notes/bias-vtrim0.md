# VTRIM0

VTRIM0 is the trim gate voltage at which a cell carries exactly IREF. It comes from a quarter
cell whose trim gate is its own output: four MAINs in series under vbp_core, four TRIMs in series,
four CASCs in series under VBC, and a quarter of the IREF sink (cascode, 25 um by 10 um, four times
the degeneration) with its gate on iref_core. The node settles where the quarter cell carries a
quarter of IREF. We check it with a DC search in a scratch deck: one cell with its trim gate swept,
fifteen more as VBP load, `fast` high, and the trim voltage taken where the cell's current equals
IREF.

| corner | VTRIM0 (V) | trim for IREF (V) | distance (mV) |
|---|---|---|---|
| tt | 1.5635 | 1.5661 | -2.7 |
| ss_cold | 1.3078 | 1.3114 | -3.6 |
| ff_hot | 1.7581 | 1.7518 | +6.3 |

## Failures met on the way

- **A diode-connected trim.** Two TRIMs as a diode at 2.5 uA put VTRIM0 119 mV above the trim
  (tt, with the quiet-line VBP). A cell's TRIM runs in triode at a V_SD of about 0.49 V, which the
  diode does not reproduce.
- **A quarter-width cell.** A MAIN of 4 um carried 1.7% more than a quarter of a 16 um MAIN, which
  is 8% of the trim current, and VTRIM0 sat 14 mV low at tt and 27 mV low at ff_hot. Four MAINs
  in series carry a nearly constant 1.2% more than a quarter at every corner, which the 15.81 um
  width takes out.
- **The quarter sink** carried 0.22% more than a quarter of IREF because of the end resistance of
  its degeneration. Its resistor is 124.7 um rather than 124 um long.
