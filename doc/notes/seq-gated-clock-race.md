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

- gclk reaches mid-rail about 1.7 ns after CLK at 815 ns, where CLK itself takes 0.2 ns.
- `state[0]` switches at 815.47 ns, and `state_next[1]` falls with it at 815.46 ns.
- The master of the `state[1]` flip-flop is still closing then. Its master node follows the new
  D at 815.53 ns, so the flip-flop keeps 0 and the step from START to PRESET is lost.

The state register then goes where the RTL never takes it, and in that run the sequencer did not
return to OFF. This is a hold race through a slow clock edge. The RTL and the gate netlist are
both correct in zero-delay simulation.

## Fix

The gated clock needs a clock tree before the logic is simulated from cell SPICE. The OpenROAD
flow of the sequencer will build one. Until then `flow/logic_spice.py` puts one `sg13g2_buf_16`
between any net that clocks more than 16 cells and their clock pins. With it the same cell deck
took `pd_n` high at 0.326 us and low again after EN fell at 0.9 us, as the RTL does.
