# Enable, power-down and re-enable of the sequencer

EN low clears the whole sequencer asynchronously. Every flip-flop has one clear, `clear_n`, which
is RST_N and EN: state, phase, slot, LFSR, pass direction, both code registers, the bias_ok
synchroniser and every output register. `pd_n`, READY, `fast`, `preset`, `wide`, `lsb_on` and every
cell control therefore fall as soon as EN falls, whether CLK runs or not. The release is not
synchronised inside the block, because EN is specified synchronous to CLK. EN rises just after a
rising edge, so the clear is released nearly a period before the next one, and that edge takes
OFF to START as before. No clock was added between EN and `pd_n`.

Every trk is the exception. It is high in OFF and from reset, so each hold switch is closed in
power-down and every hold node sits on CALG, which the OTA ties to AVDD while `pd_n` is low. No
held gate then floats in power-down, and the trims are off. START and PRESET keep every trk
high, so nothing switches on the cells' hold side at enable, and the follower moves the hold
nodes from AVDD to VTRIM0 during START and PRESET.

Every enable waits for a fresh bias_ok. START ends only once the synchronised bias_ok has read low
and then high:

| START phase | waits for |
|---|---|
| 0 | one clock, because the cleared synchroniser holds no sample yet |
| 1 | bias_ok read low |
| 2 | bias_ok read high, then PRESET |

After reset or a long OFF bias_ok is low at the first sample, so START ends on the same edge as
before. With bias_ok rising 1.8 us after EN in Icarus, READY rose at 21728.46 ns with the old and
the new RTL.

Note that START waits for as long as bias_ok stays high. The bias must drop bias_ok whenever
`pd_n` has been low, even for one clock. The landed bias does so because `pd_n` low discharges its
delay capacitor (`xokoff` in `analog/caldac_bias.spice`).

## Root clock gate

The gate keeps its enable (EN or state not OFF) and its latch, which is transparent while CLK is
low. The latch is not cleared, so `gclk` changes only with CLK. While EN is low the state is held
at OFF, so the enable is EN itself.

| EN | CLK | gclk |
|---|---|---|
| falls | high | the latch holds 1 until CLK falls, and `gclk` falls with CLK |
| falls | low | the latch takes 0 while the AND gate sees CLK low, and `gclk` stays low |
| falls | stopped high | `gclk` stays high, with the flip-flops held in clear, until CLK falls |
| falls | stopped low | `gclk` stays low |
| rises | high (as specified) | the latch holds 0 until CLK falls, and the next rising edge is the first `gclk` edge |
| rises | low or stopped low | the latch takes 1 while the AND gate sees CLK low, and the next rising edge is the first |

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
| first enable | START ends on a bias_ok that rose after `pd_n` rose, and READY rises |
| EN low just after a rising edge, one clock OFF | every output and the synchroniser low 0.5 ns after EN falls, `pd_n` low until the next edge, the old bias_ok still high at START, and START waiting for it to fall and rise |
| EN low in the low phase, 5 us OFF | every output and the synchroniser low at once and three clocks later |
| CLK stopped low, EN low | the same and also 2 us later, and EN rising with CLK stopped leaves `pd_n` low |
| CLK stopped high, EN low | the same |
| every enable | the first rising CLK edge after EN rises reaches START with `pd_n` and `fast` high |
| always | no `gclk` rising edge while EN is low or without a CLK edge |
| RST_N low | every output and the synchroniser low |

The old RTL fails it with 66 failures on the RTL and on its synthesised netlist.

## Runs

All figures below come from the schematic, with the bias as it stands at commit 21f9a94 (changes
to the bias were being made at the same time and are not in these runs). The sequencer is the RTL
of commit 823a60c, co-simulated, and the cell deck uses the netlist of commit 87e6380. CPU seconds
are user plus system time of one ngspice run on one thread, on a machine shared with other runs.

### Power-down bench

`signoff sim signoff/caldac.toml pdown --corner tt --out build/pdown-tt` (tt, 85 C, CLK running):

| figure | value |
|---|---|
| pd_analog_ua | 0.0165 |
| pd_logic_ua | 0.6958 |
| pd_ua | 0.7123 (at most 5) |
| pd_converter_cpu_s, pd_logic_cpu_s | 210, 257 |

In the converter deck `pd_n` fell 1.2 ns after EN (9.0013 us against 9.0001 us) and bias_ok
46 ns after it. In the cell deck `pd_n` rose at 0.1634 us and fell at 0.7506 us, 0.5 ns after EN.
The first run of the bench, before the clear buffer, stopped in the cell deck as described above.

### Converter deck with CLK stopped

A copy of the generated `pdown_converter.sp` of that run (tt, 85 C) with two changes: the CLK
source got a pulse count of 56 (`pulse(0 {dvdd} 0 0.2n 0.2n {tclk/2-0.2n} {tclk} 56)`) and the
LOAD source a count of 3, so the last rising CLK edge is at 8.952 us and CLK is low from 9.033 us
on. EN falls at 9.000 us, in the last high phase, and no CLK edge follows it.

| quantity | value |
|---|---|
| `pd_n` falls | 9.0013 us, 1.2 ns after EN |
| bias_ok falls | 9.0461 us |
| supply current 10 us after EN fell (16-clock window from 19.00 us) | 0.0170 uA (AVDD 0.0097, DVDD 0.0073) |
| the same 20 us after EN fell | 0.0165 uA (AVDD 0.0092, DVDD 0.0073) |
| AVDD current just before EN fell | 487.9 uA |
| CPU seconds | 85 |

With the old RTL `pd_n` stays high in this case (553 uA at ff_hot in the review's run). The
converter now reaches the same current as with CLK running.

### Top deck with EN dropped twice

A copy of the generated top deck at tt (27 C) with these changes: CODE held at 0 (the `vhigh` and
`vlow` sources and their resistors replaced by `rcode code_low 0 50` and `rc11 code_low code11 1m`),
the run extended to 83.2 us, `pd_n`, bias_ok, `fast`, `cal0`, `cal16` and `trk0` saved, and the EN
source replaced by

```
ven en_s 0 pwl(0 0 {ten} 0 {ten+0.2n} {dvdd}
+ {163*tclk+2n} {dvdd} {163*tclk+2.2n} 0 {164*tclk+2n} 0 {164*tclk+2.2n} {dvdd}
+ {321*tclk+2n} {dvdd} {321*tclk+2.2n} 0 {358*tclk+2n} 0 {358*tclk+2.2n} {dvdd})
```

so EN falls 2 ns after a rising CLK edge at 26.53 us for one clock and at 52.25 us for 37 clocks
(6.02 us). The waveform is read at its 20 ns print step, and START's end is taken as the first
rise of `cal0` less the 12 clocks of PRESET, because START and PRESET drive the same outputs.

| enable | EN rises | `pd_n` rises | bias_ok falls | bias_ok rises | START ends | READY |
|---|---|---|---|---|---|---|
| first | 1.01 | 1.15 | | 4.69 | 5.041 | 23.61 |
| after one clock OFF | 26.69 | 26.85 | 26.61 | 30.39 | 30.757 | 49.31 |
| after 6.02 us OFF | 58.27 | 58.43 | 52.33 | 61.97 | 62.337 | 80.89 |

Times are in microseconds. At each EN fall `pd_n` and READY fell within the same 20 ns step, and
bias_ok fell 80 ns later, while EN was still low even in the one-clock OFF. Each START ended 2.16
to 2.25 clocks after bias_ok rose, as in the first enable, and READY came 22.60 to 22.62 us after
EN every time.

| enable | code-0 level, READY + 1 to 2 us | against the first | READY + 0.5 to 1.5 us | against the first |
|---|---|---|---|---|
| first | 0.477966 V | | 0.477840 V | |
| after one clock OFF | 0.477959 V | -0.015 LSB | 0.477824 V | -0.031 LSB |
| after 6.02 us OFF | 0.477959 V | -0.014 LSB | 0.477827 V | -0.026 LSB |

The code-0 level after each re-enable matches the first to within 0.03 LSB. From READY to 2.3 us
after it, OUT after each re-enable stays within 0.085 mV (0.17 LSB) of its path after the first
READY. The windows end before the next EN fall. The run took 1555 CPU seconds.

Because the landed bias drops bias_ok within 80 ns, this run did not meet a bias_ok still high at
START. The enable testbench covers that case with its 600 ns fall.
