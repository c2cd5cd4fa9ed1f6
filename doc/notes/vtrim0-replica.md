# VTRIM0 from a replica cell

PRESET parks every hold node at VTRIM0, and each rotation refresh starts from it, so its distance
from the trims is the start error that every burst and rotation slot must settle. The first cut's
VTRIM0 was a diode of two trim devices at 2.5 uA.

## What the runs showed

Scratch copies of the top deck (schematic, 10 us, VTRIM0 and four held gates saved), after the
VDIVG boost:

| VTRIM0 source | tt | ss_cold | ff_hot |
|---|---|---|---|
| diode of two trims at 2.5 uA | 45 mV below the trims | | |
| half cell (8 um main, 0.3 um trim) on a half IREF sink | 68 mV above | 71 mV above | 66 mV above |
| whole cell on an IREF copy | within 2 mV | within 2 mV | within 1 mV |

- The diode sat 45 mV low at tt because the trims carry less than 1.25 uA at balance: main sees
  its own V_DS of 0.49 V, not the diode's.
- The half cell missed by the same 66 to 71 mV at every corner. A 0.3 um trim is not half of a
  0.6 um one, and the trim's gm is so low (about 3 uS) that 1% of current error moves VTRIM0 by
  30 mV.
- Without a capacitor the follower's kick at each preset edge moved the half cell's VTRIM0 by
  up to 120 mV, because the replica's gate node sits at 1/gm of the trim.

## Design

VTRIM0 is now the gate of a whole cell's trim device (main at VBP, trim, cascode at VBC) whose
cascode drain drives its own trim gate, sunk by a copy of IREF (cascode, sink and degeneration
of the same size). Main and trim then carry IREF at the cell's own V_DS, as a trimmed cell does.

- With 2 pF on VTRIM0 the node settled with a time constant near 0.7 us, and the startup bench
  saw it reach 0.02% only 7 us after enable, after `fast` fell. With 0.5 pF it still settled after
  bias_ok. It now carries no capacitor, and the follower's kicks are left to the burst loop.
- Without a capacitor the transient operating point of the noise deck at tt and of every ff_hot
  spread sample stopped with timestep too small in the whole check of commit 0085113, while the
  first-cut diode converged in scratch copies of the same decks. 0.1 pF let both converge, and
  in the whole check of commit 7428aac the ff_hot spread samples 1 and 2 read 0.053 and 0.052%
  and the noise deck at tt 529.6 uVrms (that check was stopped once pm_cal had failed). The
  same capacitor made pm_cal's transient operating point stop at ss_cold and ff_hot, which
  voids that row, so it was taken out again.
- The replica turns a current error into 1.7 times its relative size on VTRIM0, so it is among
  the last lines to reach 0.02%. At tt it did so 0.2 us after bias_ok, so the bias_ok delay
  resistor grew from 500 to 676 kOhm, and bias_ok came 3.54 us after enable at tt and 4.39 us at
  ss_cold. That was the wrong remedy: bias_ok only has to wait for the core, while VTRIM0 and the
  lines must have settled when the first cell is trimmed, which the sequencer did 2.28 us after
  bias_ok with a PRESET of 12 clocks (3.58 us with the 20 clocks it has now). The startup bench holds the
  core within 0.02% against bias_ok and every line, VDIVG and VTRIM0 within 0.02% against the
  first trim, and the delay is 390 kOhm (bias-startup.md).
- The startup bench's load on VTRIM0 is the OTA's follower input alone. The 1 pF hold capacitor
  it once carried belonged to an earlier preset path and is not on VTRIM0 in the converter.
- The ff_hot spread samples stopped before their transient, reported at the core's pnpMPA. A
  1 GOhm bleed to each pnp emitter let the transient operating point finish but not Newton. The
  replica and the bias were not the cause: Newton fails on the array's held trim gates, and the
  transient operating point on the bias_ok down shifter's undefined latch
  (ff-hot-operating-point.md).
