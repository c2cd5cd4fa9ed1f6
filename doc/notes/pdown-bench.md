# Power-down current bench

The power-down row is judged by a command bench, `benches/pdown.py`. It runs two ngspice decks at
the corner, each including the kit header that signoff writes for the corner (`$SIGNOFF_HEADER`),
and adds their supply currents. Both decks keep CLK at 6.144 MHz and LOAD once every 16 clocks
through 50 Ohm with 0.2 ns edges after EN has fallen.

## Converter deck

`benches/pdown_converter.sp` holds the whole converter, from the blocks that signoff lists in
`$SIGNOFF_NETLIST`, with the co-simulated sequencer (`benches/seq_shell.spice`) and the 10 kOhm
and 50 pF load. EN rises at 1 us with CODE 0 and falls at 9 us. The AVDD and DVDD currents of the
converter are averaged over one LOAD period (16 clocks, 2.60 us) that opens 20 us after EN falls.

EN falls at 9 us because the bias is slow at 85 C. At ss models and 85 C bias_ok rose at 5.81 us
and the burst began at 8.14 us, so with EN falling at 7.5 us the sequencer was still in PRESET.
At tt and 85 C bias_ok rose at 4.80 us and the burst began at 7.16 us.

## Cell deck

`benches/pdown_logic.sp` holds the synthesised sequencer alone, `build/logic/caldac_seq.spice`
from the kit's standard-cell SPICE, with its own DVDD source. Reset is released at 0.05 us, EN
rises at 0.1 us and bias_ok, from a source through 2 kOhm, at 0.2 us. The sequencer passes
START and is in PRESET when EN falls at 0.75 us. Its outputs are left open, because they are
static in power-down. The DVDD current is averaged over one LOAD period that opens 0.3 us after
EN falls.

The window opens 0.3 us after EN falls and not 20 us, because each microsecond of this deck
costs about 100 CPU seconds and the logic's current is flat once the clock gate has closed. A
24.8 us run of the cell deck (tt models, 85 C, EN falling at 2.0 us, the netlist before the clock
buffer below) read:

| window opens after EN falls | 0.2 us | 0.5 us | 1 us | 2 us | 5 us | 10 us | 20 us |
|---|---|---|---|---|---|---|---|
| logic current, uA | 0.679 | 0.686 | 0.687 | 0.687 | 0.689 | 0.692 | 0.692 |

The window at 0.3 us therefore reads about 1% below the one at 20 us. That run took 1789 CPU
seconds. Its `pd_n` also dropped for one clock while EN was high, from the race described below,
but it fell after EN fell and the clock gate closed. In the bench run at ff_hot the logic read 4.617 uA with the window 0.1 us after EN fell,
4.037 uA at 0.2 us and 4.037 uA at 0.3 us.

`flow/logic_spice.py` puts one `sg13g2_buf_16` in front of the clock pins of any net that clocks
more than 16 cells. It stands in for the clock tree of the layout flow. Without it the gated
clock reaches its 117 flip-flops through one `sg13g2_and2_1` with 1.7 ns edges, the state
register races through, and `pd_n` stayed high after EN fell (`seq-gated-clock-race.md`).

## Checks

The bench prints no `pd_ua` and exits with an error when any of these fails:

- ngspice exits with an error, or its log holds "timestep too small", an aborted simulation,
  an error line or a transient operating point (the fallback after gmin and source stepping).
- EN does not rise once and then fall once, or `pd_n` does not rise after EN rose and fall
  after EN fell. This holds in each deck, so a sequencer that never woke or never slept fails.
- In the converter deck, `cal0` did not rise before EN fell, so the burst had not begun.
- The averaging window does not lie inside the run.

Both decks run even when the first fails, so one run shows both outcomes. The parts measured are
printed before the error.

## Figures

| figure | meaning |
|---|---|
| pd_analog_ua | converter, AVDD and DVDD |
| pd_logic_ua | standard-cell sequencer, DVDD |
| pd_avdd_ua | converter, AVDD |
| pd_dvdd_ua | converter and sequencer, DVDD |
| pd_ua | total of both decks and both supplies, held to 5 uA at 85 C |
| pd_converter_cpu_s, pd_logic_cpu_s | CPU seconds of each deck |

## Results

From the schematic, each corner at 85 C, by
`signoff sim signoff/caldac.toml pdown --corner CORNER --at temp=85 --out build/signoff/pd_CORNER`
at reltol 2e-3. The machine was shared with other simulations (load average 9 to 19 on 8 cores),
so the CPU seconds are high by an unknown factor.

| corner | commit | pd_analog_ua | pd_logic_ua | pd_ua | CPU s, converter | CPU s, cells |
|---|---|---|---|---|---|---|
| tt | 4989e95 | 0.0170 | 0.697 | 0.714 | 244 | 308 |
| ss_cold | 4989e95 | 0.0081 | 0.163 | 0.171 | 249 | 334 |
| ff_hot | 4989e95 | 0.0661 | 4.050 | 4.116 | 240 | 316 |

The row is met at every corner, with the least margin at ff_hot. There the standard cells leak
4.05 uA, twice the plan's 2 uA for the logic in power-down, and the total is 0.88 uA under the
limit. The converter's share stays under 0.07 uA. Just after EN falls its AVDD current reverses
for a few microseconds (-0.58 uA averaged over 1 to 3.6 us after the edge at ss) while the
filtered lines discharge, and it has settled well before the window.

Both decks together took 552 CPU seconds at tt, against the plan's 600. At reltol 1e-3 they took
602 and 665 seconds in two runs. Most of the converter deck's time after EN falls goes to the CLK
and LOAD edges, about 40 time points a clock period, because each 0.2 ns edge is a breakpoint.

## Operating point

The converter's operating point in power-down converged at tt, ss_cold and ff_hot (each at
85 C) through dynamic gmin stepping, and so did the cell deck's. At ss_cold the cell deck's first
Newton attempt met a singular matrix at `code_next[2]` before gmin stepping solved it. No run fell
back to a transient operating point. `rshunt` of 1 TOhm stays in both decks. The held trim gates
need it in the converter. Without it the cell deck, on the netlist without the clock buffer,
stopped at 0.65 us with "timestep too small" on `rst_n`.

## Tolerances

Both decks run at reltol 2e-3 with KLU and a 20 ns step limit. The pairs below differ only in
reltol. The runs at 1e-3 are bench runs (tt at commit d3b33f9, ss_cold at cfb1c4d, ff_hot at
46d34b4). Those at 2e-3 for ss_cold and ff_hot are the bench runs above. The others are the same
decks run again with ngspice alone and reltol changed, on the same shared machine.

| corner | deck | reltol | value, uA | move, uA | margin, uA | CPU s |
|---|---|---|---|---|---|---|
| tt | converter | 1e-3 | 0.0170 (analog) | | 4.28 | 228 |
| tt | converter | 5e-4 | 0.0170 (analog) | under 0.0001 | | 255 |
| tt | cells | 1e-3 | 0.699 (logic) | | 4.28 | 374 |
| tt | cells | 5e-4 | 0.707 (logic) | 0.008 | | 444 |
| tt | cells | 2e-3 | 0.697 (logic) | 0.002 | | 378 |
| ss_cold | cells | 1e-3 | 0.168 (logic) | | 4.82 | 408 |
| ss_cold | cells | 2e-3 | 0.163 (logic) | 0.005 | | 334 |
| ff_hot | cells | 1e-3 | 4.037 (logic) | | 0.90 | 426 |
| ff_hot | cells | 5e-4 | 4.042 (logic) | 0.004 | | 535 |
| ff_hot | cells | 2e-3 | 4.050 (logic) | 0.013 | | 316 |

Every move is under 2% of the margin. The tt runs of the cell deck at 1e-3 and 5e-4 had EN
falling at 0.9 us, the one at 2e-3 at 0.75 us. A cell deck at reltol 1e-2 stopped with "timestep
too small" on CLK at 1.06 us, on the netlist without the clock buffer, and 1e-2 was not tried
again.
