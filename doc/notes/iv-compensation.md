# I-V converter compensation

The I-V converter is a two-stage opamp with a pMOS input pair and a class-AB output stage whose
floating pair (Monticelli type) sets the output quiescent current through two translinear stacks.
Miller capacitors with nulling resistors run from OUT to both output gates. R_f (10.25 kOhm) and
C_f (10 pF) sit between OUT and S.

## Margin at the top of the swing

The first cut used 2 pF Miller capacitors with 1 kOhm nulling resistors. The Tian probe
(benches/pm_iv.sp, schematic, tt) gave 45 deg at OUT = 2.52 V and 48 deg at mid-scale, with the
crossover near 5.4 MHz. At the top of the swing the nMOS output device carries little current,
so the path through the nMOS gate adds less and the pMOS gate path, which passes the floating pair,
sets the second pole.

We raised the capacitors to 3 pF and the nulling resistors to 4 kOhm, which places the zero near the
second pole. The crossover fell to about 4 MHz and the margin rose above 55 deg at every corner.

| corner | pm_high_deg | pm_mid_deg | pm_low_deg | fc_mid_hz |
|---|---|---|---|---|
| tt | 66.6 | 69.0 | 78.7 | 4.17e6 |
| ss_cold | 72.0 | 74.4 | 85.1 | 4.33e6 |
| ff_hot | 60.0 | 62.5 | 71.4 | 4.00e6 |

The figures come from the schematic, benches/pm_iv.sp.

## Opening the loop

R_f, C_f and the inverting input all meet at S inside the block, so a bench cannot insert a probe
there. The circuit is therefore the subcircuit caldac_iv_core, with the inverting input (INM) and
the feedback end of R_f and C_f (FB) as separate ports. caldac_iv ties both to S. The stability
bench instantiates the core and opens the loop between FB and INM, and also runs caldac_iv itself
closed at mid-scale so that the deck pulls in the block as wired.
