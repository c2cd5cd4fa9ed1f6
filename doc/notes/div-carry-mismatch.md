# Divider carry under mismatch

The spread of the DNL at the divider's own carry (code 127 to 128) was taken from 30 fixed-seed
mismatch runs of the DC deck at tt (the kit's mos_tt_mismatch models, `.options seed` 1 to 30,
schematic). Each run holds one draw for all four codes, because the codes are switched with
`alter` and the netlist is never parsed again.

| figure | value |
|---|---|
| mean DNL | -0.027 LSB |
| sigma | 0.173 LSB |
| 3 sigma | 0.52 LSB |
| largest of 30 | 0.43 LSB |

This is just over the 0.5 LSB (3 sigma) allowed at the carry. With 30 samples the sigma itself is
uncertain by about 13%, so the true figure can fall on either side, and there is no margin.

## Cause

At 48.8 nA a unit of 1.5 um by 2 x 8 um runs at an overdrive of about 0.14 V (tt), below the
0.2 V that was intended. The current then follows threshold mismatch closely. The kit gives
4.5 mV um for the hv pMOS threshold, so the series pair (24 um2) has about 0.9 mV, and the
sampled sigma implies about 1.1% per unit. The carry compares 128 units with 127, so its sigma is
about 16 times the unit's.

## Open

The unit size is shared with the bias replica that makes VDIVG, so it is not changed here. A unit
of four 1.5 um / 8 um devices in series (or two of 16 um) doubles the area and raises the
overdrive by about 1.4. By the same scaling 3 sigma would fall to about 0.26 LSB, an estimate that
has not been simulated. DIV would then rise by about 0.06 V at the same VDIVG, which the cell's
output resistance can not afford (see the array output resistance note), so VDIVG must come down
with it.
