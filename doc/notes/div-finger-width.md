# Divider branch fingers

The divider is a pMOS splitter with its gates at VDIVG and its sources at DIV. Each unit is two
1.5 um / 8 um devices in series, and a branch of 2^k units uses 2^k times the width. The unit
wells are tied to DIV, which puts DIV at 1.93 V (tt), 2.02 V (ss_cold) and 1.82 V (ff_hot) with
VDIVG at 1.1 V and 12.5 uA in. With the wells at AVDD DIV sat near 2.33 V, too close to the
cell's headroom limit.

## What failed first

The first cut drew each branch as one wide finger (192 um for branch 7). The DC run at tt
(scratch deck, no mismatch, schematic) gave a DNL of -0.135 LSB at the 127 to 128 carry, and
-0.179 LSB at ss_cold. Narrow-width effects give a 1.5 um finger less current per micron than a
wide one, so branch 7 carried more than 128 units' worth and the lower bits less.

## Fix

Every branch is now drawn with ng = 2^k, so each finger is 1.5 um wide, exactly like the unit
and the terminator. The same runs now read:

| corner | DNL at 127 to 128 (LSB) | INL at 127 (LSB) |
|---|---|---|
| tt | -0.004 | -0.025 |
| ss_cold | -0.003 | -0.017 |
| ff_hot | -0.009 | -0.051 |

The branch drains sit near 1.50 V when steered to S and between 1.2 and 1.45 V when steered to
VSS, through a pMOS whose gate is at VSS. The figures above include that difference. The
terminating unit goes to VSS through the same kind of always-on pMOS, so its drain matches a
branch steered to VSS.
