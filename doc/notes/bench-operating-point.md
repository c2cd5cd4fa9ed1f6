# Whole-converter operating point

The top bench stopped before its transient with "Transient op failed, timestep too small".

- Cause: a held trim gate connects only to capacitors and MOS gates while its hold switch is
  open, so the DC matrix of the whole converter is singular. gmin and source stepping both fail.
- Fix: `.options rshunt=1e12` in the top and spread benches. A 1 TOhm path to ground moves a
  held gate by about 0.1 mV during a 43 us refresh interval, well under the calibration error
  budget. The droop bench measures the held node's own leakage and does not use it.
- A second stall followed at the first clock edge with abstol = 1 fA: the supply branches
  could not meet it while the level shifters switched. abstol = 10 fA runs. The figures of
  these benches are voltages, held by reltol = 1e-5 and vntol = 1 nV.
