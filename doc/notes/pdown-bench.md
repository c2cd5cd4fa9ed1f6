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

The logic's window opens 0.3 us after EN falls, not 20 us. Each microsecond of this deck costs
about 100 CPU seconds, and the logic's current is flat once the clock gate has closed. A 24.8 us
run of the cell deck (tt models, 85 C, EN falling at 2.0 us, the netlist before the clock buffer
below) read:

| window opens after EN falls | 0.2 us | 0.5 us | 1 us | 2 us | 5 us | 10 us | 20 us |
|---|---|---|---|---|---|---|---|
| logic current, uA | 0.679 | 0.686 | 0.687 | 0.687 | 0.689 | 0.692 | 0.692 |

The window at 0.3 us therefore reads about 1% below the one at 20 us. That run took 1789 CPU
seconds. In the bench run at ff_hot the logic read 4.617 uA with the window 0.1 us after EN fell,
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
`signoff sim signoff/caldac.toml pdown --corner CORNER --at temp=85 --out build/signoff/pd_CORNER`.
The machine was shared with other simulations (load average 9 to 15 on 8 cores), so the CPU
seconds are high by an unknown factor.

| corner | commit | pd_analog_ua | pd_logic_ua | pd_ua | CPU s, converter | CPU s, cells |
|---|---|---|---|---|---|---|
| tt | cfb1c4d | 0.0170 | 0.699 | 0.716 | 263 | 402 |
| ss_cold | cfb1c4d | 0.0081 | 0.168 | 0.177 | 252 | 408 |
| ff_hot | 46d34b4 | 0.0661 | 4.037 | 4.104 | 261 | 426 |

The row is met at every corner, with the least margin at ff_hot. There the standard cells leak
4.04 uA, twice the plan's 2 uA for the logic in power-down, and the total is 0.9 uA under the
limit. The converter's share stays under 0.07 uA. Just after EN falls its AVDD current reverses
for a few microseconds (-0.58 uA averaged over 1 to 3.6 us after the edge at ss) while the
filtered lines discharge, and it is settled well before the window.

Both decks together took 665 CPU seconds at tt in this run, and 602 seconds in an earlier run
whose cell deck was 0.15 us longer, against the plan's 600. The bench is over its budget until it runs on a free
machine or gets cheaper. Most of the converter deck's time after EN falls goes to the CLK and
LOAD edges, about 40 time points a clock period, because each 0.2 ns edge is a breakpoint.

## Operating point

The converter's operating point in power-down converged at tt, ss_cold and ff_hot (each at
85 C) through dynamic gmin stepping, and so did the cell deck's. At ss_cold the cell deck's first
Newton attempt met a singular matrix at `code_next[2]` before gmin stepping solved it. No run fell
back to a transient operating point. `rshunt` of 1 TOhm stays in both decks. The held trim gates
need it in the converter. Without it the cell deck, on the netlist without the clock buffer,
stopped at 0.65 us with "timestep too small" on `rst_n`.

## Tolerances

Both decks run at the default reltol (1e-3) with KLU and a 20 ns step limit.

TOLERANCES

A cell deck at reltol 1e-2 stopped with "timestep too small" on CLK at 1.06 us, on the netlist
without the clock buffer.
