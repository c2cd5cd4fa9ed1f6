# Hold race on the sequencer's gated clock

The synthesised sequencer (`build/logic/caldac_seq.spice`, from `make build`) does not follow
its RTL when it is simulated from the kit's cell SPICE. In the cell deck of the power-down bench
(`benches/pdown_logic.sp`, tt models at 85 C) `pd_n` rose on the first clock after EN but never
fell after EN fell, so the bench stopped without a figure. The same stimulus on the same gate
netlist in Icarus, with the kit's Verilog cell models, gives `pd_n` high from 326 ns to 1139 ns
as the RTL does.

## Cause

The root clock gate ends in one `sg13g2_and2_1` whose output `clock_gate.gclk` drives the clock
pins of all 117 flip-flops. Synthesis inserts no buffer on it. A run of the cell deck to 1.0 us
with the inner nodes saved showed:

- gclk takes about 1.7 ns to reach mid-rail at 815 ns, against 0.2 ns on CLK.
- The `state[0]` flip-flop switches at 815.47 ns, about when its neighbours' masters are still
  closing. `state_next[1]` falls at 815.46 ns as a result.
- In the `state[1]` flip-flop the master node follows the new D at 815.53 ns, after its internal
  clock has turned. It keeps 0 and the transition from START to PRESET is lost.

The state register then holds an encoding that the RTL never reaches, and from there the
sequencer can miss OFF. This is a hold race through a slow clock edge. The RTL and the gate
netlist are both correct in zero-delay simulation.

## Fix

The gated clock needs a clock tree, or at least a buffer sized for 117 clock pins, before the
logic is simulated from cell SPICE. The OpenROAD flow of the sequencer will insert one. Until then
the power-down bench cannot give a logic figure from the synthesised netlist, and it fails rather
than print one.
