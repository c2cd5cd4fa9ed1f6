# Array cell port names

The first cell subcircuit named its select inputs `on`, `cal` and `trk`, next to the analog
ports `S`, `CAL` and `DIV`. SPICE folds case, so `cal` and `CAL` became one net. In the one-cell
DC run at tt (scratch deck, schematic) a cell selected to S sent 6.19 uA to S and the same
6.19 uA back out of CAL, and the CAL and DUMP cases read nonsense.

The cell inputs are now `tos`, `tocal` and `track`, and the array keeps its own port names
(`on0`, `cal0`, `trk0` and so on), which never collide with `CAL` or `DIV`. After the rename the
same run gives 12.374 uA at S and at CAL, and 8 fA into S, CAL and DIV together in DUMP.

We keep a comment above the cell to warn against names that differ from an analog port by
case alone.
