# Power-down current bench

The power-down row is judged by `benches/pdown.sp` on the whole converter. EN rises at 1 us with
CODE 0 and falls at 9 us, so the sequencer has left OFF, passed START and PRESET and is in the burst
when it is told to stop. CLK keeps running at 6.144 MHz through 50 Ohm and LOAD keeps pulsing once
every 16 clocks. The supply currents are averaged over one LOAD period (16 clocks, 2.60 us) that
ends 20 us after the EN edge, and `benches/post_pdown.py` prints them.

## Logic share

The co-simulated sequencer (`benches/seq_shell.spice`) drives the converter exactly as in the top
bench, but it draws no supply current. The synthesised sequencer is therefore instantiated beside
it, built from the kit's standard-cell SPICE and fed from its own DVDD source (`vdlogic`). It takes
the same pins and the converter's bias_ok, so it follows the same sequence and is gated by its own
root clock gate when EN falls. Its outputs are left open because they are static low in
power-down. `pd_n` of both sequencers is checked to rise after EN and fall after it, so a logic that
never woke up cannot pass.

`flow/logic_spice.py` turns the Yosys gate netlist into `build/logic/caldac_seq.spice`. It copies
the cells used from the kit's netlist, keeps the module's port order with buses MSB first
(`code[11]` becomes `code11`), adds `VDD VSS` at the end and joins ports that synthesis merged
(`cell_div[16]` and `cell_cal[15]`) through 1 mOhm. It is built by:

```
python3 flow/logic_spice.py build/logic/caldac_seq.v build/logic/caldac_seq.spice \
    --cells $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
```

## Figures

| figure | meaning |
|---|---|
| pd_avdd_ua | current drawn from AVDD |
| pd_dvdd_ua | current drawn from DVDD, converter and logic |
| pd_analog_ua | converter share, AVDD and DVDD |
| pd_logic_ua | standard-cell sequencer share |
| pd_ua | total of both supplies, held to 5 uA at 85 C |

## Results

From the schematic, tt models at 85 C, AVDD 3.3 V and DVDD 1.2 V. The deck was the one that
`signoff sim signoff/caldac.toml pdown --corner tt --at temp=85` built, rerun with plain ngspice
because it needs more than the bench's 30 minutes (see below).

| figure | value |
|---|---|
| pd_avdd_ua | 0.0093 |
| pd_dvdd_ua | 0.6653 |
| pd_analog_ua | 0.0171 |
| pd_logic_ua | 0.6576 |
| pd_ua | 0.6747 |

The converter's share settles below 20 nA within 3 us of the EN edge. Just after the edge the AVDD
current briefly reverses (-1.7 uA averaged from 9.5 to 10 us). The logic share is the leakage of
the 411 cells at 85 C plus the clock gate and the cells that LOAD still toggles. The
budget of 1 uA analog and 2 uA logic holds at tt. The ff_hot and ss_cold corners were not run.

## Window length

The first window was three clock periods. It read 0.76 uA of logic at 28.5 to 29 us but 0.62 uA
at 20 to 20.5 us, because LOAD keeps toggling the code multiplexers once every 16 clocks and a LOAD
edge fell inside one window and not the other. Over 16, 32 or 48 clocks the logic share is 0.658 uA
in every case, so the window is one LOAD period.

## Simulation cost

The 411 cells add about 5300 PSP transistors to the 800 of the converter, and they dominate the
CPU time. A first scratch run of the cell netlist alone with a 2 ns print step made under 1 us of
progress a minute, because ngspice limits its internal step to the print step and each step cost
more than 0.1 s. The bench therefore uses a 20 ns step limit, the KLU solver and default
tolerances. A microampere figure does not need the tight tolerances of the linearity benches.

Even so, the first run under `signoff sim` at tt and 85 C used its whole 30 minutes (29 CPU minutes)
without reaching the end of the transient. A second run set `xtrtol=7`, so that ngspice would not cut
the truncation tolerance to 1 for the sequencer's bridges. It stopped with
"timestep too small" at 4.23 us, during the wake-up sequence, so the option was taken out again.

The complete transient takes 2980 CPU seconds (50 minutes) at tt and 85 C, so the bench needs
`minutes` of at least 60 in `signoff/caldac.toml`.
