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

## Longer units, simulated but not in the design

Units of 1.5 um by 2 x 16 um, in the divider and in the VDIVG replica, were built with a rebuilt
VDIVG path: the follower drives VDIVG directly from a matched nMOS diode near 1.9 V, and an
80 kOhm sink pulls VDIVG while `fast` is high, because the doubled gate area otherwise held DIV
and VDIVG at AVDD for over 10 us after enable. Schematic figures of that build (commit 8d0096e,
not on main; 30-sample deck and one `signoff sim` top run a corner):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| carry DNL, 3 sigma of 30 fixed-seed mismatch samples | 0.237 LSB (sigma 0.075, largest 0.205) | not run | not run |
| DIV without mismatch | 1.899 V | 1.901 V | 1.892 V |
| smallest V_DS - V_DSAT of the devices that set VDIVG | 680 mV | 638 mV | 582 mV |
| top: linearity, fs, wake | 0.125 LSB, 2.040 Vpp, 25.55 us | 0.141 LSB, 2.028 Vpp, 26.53 us | not run |

It stays out because it loses the wake row at tt and ss_cold. In both runs the output dips by
0.98 LSB (tt) and 0.82 LSB (ss_cold) about 150 ns after DIV dips by 55 mV for about 40 ns, at
the rotation slot where the feeder returns from CAL to DIV. The larger gate capacitance taking
more charge from S is the likely cause, which no run has yet separated. Under mismatch DIV also
spread with a sigma of 106 mV at tt (1.74 to 2.12 V), because the new replica current is a
difference of mirror currents, and in 2 of the 30 samples branch 7 ran in triode on S with INL at
code 127 of -1.05 and -0.56 LSB. The next build needs a replica current that is not a difference
and a DIV level closer to CAL's, or a shorter unit (2 x 12 um, about 0.31 LSB at 3 sigma by the
same scaling).
