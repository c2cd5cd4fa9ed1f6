# Array hold switch

Each cell holds its trim gate on a 1.0 pF cap_cmim (25.8 um square) returned to AVDD, the trim
source. A transmission gate joins CALG to the held node while `trk` is high: a pMOS of
4 um / 0.45 um driven from the inverted output of the cell's own level shifter, and an nMOS of
0.5 um / 0.45 um driven from its true output. A 1.5 um pMOS dummy, source and drain on the held
node, takes the true output.

## What failed first

The first cut used a 2 um pMOS alone, with its well at AVDD.

- At ss_cold VTRIM0 is 1.40 V, so the switch has 1.6 V of back bias and a threshold near 1.29 V.
  Its on resistance was 44 kOhm, a pole at 3.6 MHz against a burst crossover of 1.4 MHz.
- A pMOS cannot pull the held node below its own threshold. At ss_cold the node stopped at
  1.18 V, where the trim gives only +4.1% of I_U against the +5% needed.

Widening the pMOS to 6 um fixed the pole but not the range, and tripled the charge. The nMOS
fixes the range, because it passes the low end, and it lowers the combined on resistance to
5.4 kOhm at ss_cold (29 MHz).

## Charge balance

The level shifter pulls its true output down before the inverted output rises. When `trk`
falls, the nMOS opens and the dummy turns on about 0.5 ns before the pMOS opens. That gap is
short against the switch and source RC (several ns), so the charge the nMOS and dummy take is not
replaced before the pMOS releases its own. The dummy width was set by transient over corners
and OTA output resistances rather than by the usual half-size rule, and 1.5 um balances the
two polarities best.

| corner | CALG source 2 kOhm | 10 kOhm | 50 kOhm |
|---|---|---|---|
| tt | -0.0017% | +0.0022% | +0.0036% |
| ss_cold | +0.0056% | +0.0082% | +0.0092% |
| ff_hot | -0.0148% | -0.0118% | -0.0106% |

The table gives the step of the cell current at the hold instant in % of I_U (one-cell scratch
transient, schematic, reltol 1e-5). A positive sign means the current rose. Without the dummy and
nMOS the 2 um pMOS alone gave -0.032% at tt. Every cell sees nearly the same step, so most of it
is a common gain error. The part that differs between cells comes from the spread of held
voltages and of switch thresholds, and stays well under the 0.02% allowed for injection mismatch
even if a third of the step were uncorrelated. Halving reltol moves the ff_hot figure by 0.7%.

## Leakage

At ff_hot the held node drifts up by 74 uV in 50 us, which is 1.5 pA into 1 pF and a droop of
0.0010% of I_U (one-cell scratch transient, reltol 1e-6, schematic). Moving CALG by 0.3 V either
way after the hold changes nothing visible. The wrappers give the switch junctions their areas
(1.36 um2 each for the 4 um pMOS, read from the operating point).
