# Enable, power-down and re-enable of the sequencer

EN low clears the whole sequencer asynchronously. Every flip-flop has one clear, `clear_n`, which
is RST_N and EN: state, phase, slot, LFSR, pass direction, both code registers, the bias_ok
synchroniser and every output register. `pd_n`, READY, `fast`, `preset`, `wide`, `lsb_on` and every
cell control therefore fall as soon as EN falls, whether CLK runs or not. The release is not
synchronised inside the block, because EN is specified synchronous to CLK. EN rises just after a
rising edge, the clear is released about half a period before the next one, and that edge takes
OFF to START as before. No clock was added between EN and `pd_n`.

Every enable waits for a fresh bias_ok. START ends only once the synchronised bias_ok has read low
and then high:

| START phase | waits for |
|---|---|
| 0 | one clock, because the cleared synchroniser holds no sample yet |
| 1 | bias_ok read low |
| 2 | bias_ok read high, then PRESET |

From power-down bias_ok is low at the first sample, so START ends on the same edge as before. With
bias_ok rising 1.8 us after EN in Icarus, READY rose at 21728.46 ns with the old and the new RTL.

Note that START waits for as long as bias_ok stays high. The bias must drop bias_ok whenever
`pd_n` has been low, even for one clock. The landed bias does so because `pd_n` low discharges its
delay capacitor (`xokoff` in `analog/caldac_bias.spice`).

## Root clock gate

The gate keeps its enable (EN or state not OFF) and its latch, which is transparent while CLK is
low. The latch is not cleared, so `gclk` changes only with CLK. While EN is low the state is held
at OFF, so the enable is EN itself.

| EN | CLK | gclk |
|---|---|---|
| falls | high | the latch holds 1 and `gclk` falls with CLK; no rising edge follows |
| falls | low | the latch takes 0 while the AND gate sees CLK low; `gclk` stays low |
| falls | stopped high | `gclk` stays high with the flip-flops held in clear, and falls with CLK |
| falls | stopped low | `gclk` stays low |
| rises | high, as specified | the latch holds 0 until CLK falls; the next rising edge is the first `gclk` edge |
| rises | low or stopped low | the latch takes 1 while the AND gate sees CLK low; the next rising edge is the first |

If EN falls within a clock-to-output delay of a rising edge, a control that changes on that edge
can show a pulse as short as the difference between the clock path and the clear path. This
happens only as the converter powers down. The flow must time the clear's release (recovery and
removal) against EN's input delay.

## Failures met

- **pd_n waited for a clock edge (design review C11).** `pd_n` was a registered output and EN low
  took effect only at the next rising edge, so a system that stops CLK with EN kept the converter
  on. Fixed by the clear.
- **A re-enable skipped the wait for bias_ok (C12).** The synchroniser was cleared only by RST_N.
  After EN fell and rose again it still read high, START lasted one clock and the burst trimmed the
  cells on a restarting bias. Fixed by the clear and the START phases.
- **Clearing the synchroniser alone was not enough.** A version that cleared it but kept the old
  START failed the enable testbench: after a one-clock OFF, bias_ok (falling 600 ns after `pd_n`
  there) was still high at the first two samples, and START ended at 27425 ns on the old bias_ok.
  Phase 1 now waits for bias_ok to read low.
- **Clearing only the state (design review V1).** A version with only the state register on the
  clear failed the enable testbench in every case, 69 failures in all. The state went to OFF and
  closed the clock gate, so the outputs and the synchroniser kept their values through OFF.
- **The cell deck stopped at the clear's release.** In the power-down bench at tt (85 C) the cell
  deck stopped with "timestep too small" on node `load` at 0.1014 us, 1.4 ns after EN rose, after
  137 CPU seconds. The synthesised `clear_n` is one `sg13g2_and2_1` driving 117 clear pins.
  `flow/logic_spice.py` now puts a `sg13g2_buf_16` in front of the clear pins too, as it does for
  the gated clock (`seq-gated-clock-race.md`). A 1.2 us copy of the same deck with the buffer ran
  in 186 CPU seconds, and `pd_n` rose at 0.163 us and fell 0.55 ns after EN fell at 0.750 us.

## Testbench

`tb/seq_enable_tb.sv` runs the sequencer with a bias model in which bias_ok falls 600 ns after
`pd_n` falls, even if `pd_n` has risen again, and rises once `pd_n` has been high for 3 us.
`make test` runs it under pytest on the RTL and on the synthesised netlist with the kit's Verilog
cell models. It prints `failures = N`.

| case | checked |
|---|---|
| first enable | START ends on a bias_ok that fell and rose after `pd_n` rose; READY rises |
| EN low just after a rising edge, one clock OFF | every output and the synchroniser low 0.5 ns after EN falls; `pd_n` not back before the next edge; the old bias_ok still high at START; START waits for it to fall and rise |
| EN low in the low phase, 5 us OFF | every output and the synchroniser low at once and three clocks later |
| CLK stopped low, EN low | the same, also 2 us later; EN rising with CLK stopped does not raise `pd_n` |
| CLK stopped high, EN low | the same |
| every enable | the first rising CLK edge after EN rises reaches START with `pd_n` and `fast` high |
| always | no `gclk` rising edge while EN is low, none without a CLK edge |
| RST_N low | every output and the synchroniser low |

The old RTL fails it with 66 failures on the RTL and on its synthesised netlist.
