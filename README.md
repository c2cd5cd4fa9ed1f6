# caldac

caldac is a 12-bit calibrated current-steering audio DAC on IHP SG13G2 that drives the class-D
amplifier of an earbud codec. Sixteen pMOS unit cells of 256 LSB make the upper four bits, and
one of them feeds an 8-bit current divider for the lower eight. A spare cell stands in while one
cell at a time is trimmed against a reference current, its trim gate held on a MIM capacitor.
An I-V converter turns the summed current into 2 Vpp around 1.5 V.

After power-down the held trims are lost, so at enable a burst calibrates all 17 cells in short
slots with a wide loop bandwidth. The sequencer then falls back to a slow rotation with a
narrow bandwidth, and an LFSR chooses the direction of every pass, so the refresh tones are
spread while every cell is refreshed well within 50 us.

## Block diagram

```
        CLK RST_N EN LOAD CODE[11:0]                             READY
                 |                                                 ^
          +------v-------------------------------------------------+--+
 DVDD --->| caldac_seq (RTL): states, LFSR, role map, thermometer,    |<-- bias_ok
          | 8-bit LSB word, root clock gate                           |
          +--+-------------------+-------------------+---------------+
  on/cal/div/trk of 17 cells   d[7:0]       pd_n fast preset wide
             |                   |                   |
 AVDD  +-----v--------+  DIV  +--v----------+        |
 ----->| caldac_array |------>| caldac_div  |<-- VDIVG
       | 17 cells     |       | 8-bit split |
       +--+----+---+--+       +--+-----+----+
        S |    |CAL^ CALG        | S   | DUMP
          |    |   |             |
          |  +-v---+-----------+ |
          |  | caldac_calota   | |
          |  | R_cal to VCMC   | |
          |  +-----------------+ |
  +-------v----------------------v--+     +----------------------------+
  | caldac_iv: two-stage, class-AB  |<VCM-| caldac_bias: bandgap core, |
  | R_f and C_f from OUT to S       |     | start-up, bias_ok, VBP VBC |
  +---------------+-----------------+     | VCM VCMC VTRIM0 VDIVG      |
                  | OUT                   | IREF->CAL IOFF->S          |
                  v 10 kOhm || 50 pF      +----------------------------+
```

## Results

All figures come from the schematic (no layout is drawn yet). Run O is the whole `.ci/run` of
commit 934c9a6 in a fresh clone with an empty HOME on 8 cores. Its verdict was SIGNOFF FAIL for
one reason only: cal_spread was met at both corners while `signoff/pending` still listed it, and
the next commit takes the row out. The planted fault was caught. Run P, the same check of that
commit (4ffd620), and runs Q and S of later commits gave the same figures and ended SIGNOFF OPEN.
Every unmet row is on `signoff/pending`.

| row | limit | corners | figure | status | source | run |
|---|---|---|---|---|---|---|
| function_tt | at most 0.5 LSB | tt | 0.110 LSB | met | schematic | O |
| function | at most 0.5 LSB | all | tt 0.110, ss_cold 0.139, ff_hot 0.154 | met | schematic | O |
| swing | at least 2.0 Vpp | all | tt 2.040, ss_cold 2.028, ff_hot 2.049 | met | schematic | O |
| wake | at most 25 us | all | tt 24.09, ss_cold 22.92, ff_hot 23.76, from EN, with AVDD and DVDD within range and steady | met on the schematic; the row asks for the extracted array | schematic | O |
| wake_fast (stretch) | at most 15 us | all | as wake | missed | schematic | O |
| refresh | at most 50 us | tt | logic bench not built | open | | |
| cal_spread | at most 0.06 % | ss_cold, ff_hot | ss_cold 0.017 to 0.021, ff_hot 0.021 to 0.023 (3 samples each) | met | schematic | O |
| uncal_spread (printed) | none | ss_cold, ff_hot | ss_cold 0.15 to 0.29 %, ff_hot 0.14 to 0.27 % | printed | schematic | O |
| droop | at most 0.03 % | ff_hot | 0.00112 % | met | schematic | O |
| pm_iv | at least 55 deg | all | tt 73.3, ss_cold 71.2, ff_hot 59.2 | met | schematic | O |
| pm_cal | at least 55 deg | all | tt 60.3, ss_cold 62.2, ff_hot 59.0 | met | schematic | O |
| bias_start | at most 5 us | all | tt 0.89, ss_cold 1.15, ff_hot 0.80 | met | schematic | O |
| noise (estimate) | at most 60 uVrms | all | tt 527.3, ss_cold 508.1, ff_hot 545.6 | missed | schematic | O |
| power_active | at most 3.0 mW | tt | 2.10 mW (logic 0.048 mW from OpenSTA) | met | schematic | O |
| power_down | at most 5 uA | all, 85 C | tt 0.747, ss_cold 0.178, ff_hot 4.302 | met | schematic | O |
| sndr | at least 68 dB | all | model not built | open | | |
| sfdr (stretch) | at least 80 dB | all | model not built | open | | |
| model_agree | at most 0.5 LSB | all | model not built | open | | |
| logic_bench, logic_reset | 0 | tt | logic bench not built | open | | |
| flow_violations, flow_setup, flow_hold | 0 | tt | flow not built | open | | |

The start-up now runs until the drop across R1 shows a running core, so the core's state near 39%
of I_B cannot hold it, and bias_ok waits for the core and no longer for every line
(doc/notes/bias-startup.md). bias_ok checks the core and the end of a fast supply ramp but not the
AVDD level, so EN must rise only once AVDD and DVDD are within their ranges. With both supplies
steady, bias_ok comes 1.7 to 2.6 us after enable (run O). After a fast supply ramp bias_ok also
waits for the ramp detector, 5.3 to 12.1 us after the end of a 1 us ramp (startup bench of commit
eb2279e at the locked and crossed corners, schematic, doc/notes/bias-startup.md), so the wake
figure holds for EN raised at least that long after the supply is up. With the earlier bias_ok,
VDIVG rode up with DIV past the first trim and mis-trimmed the first two burst cells, so its boost
now holds until bias_ok and PRESET lasts 20 clocks (doc/notes/vdivg-start.md). EN low clears the
whole sequencer without a clock edge, and every enable waits for a fresh bias_ok
(doc/notes/seq-enable-clear.md). Every trk is high in OFF and the OTA ties CALG to AVDD in
power-down, so no held gate floats there, and the benches' sequencer shell holds every trk high
while RST_N is low, as the sequencer does in reset, so every spread sample reaches its operating
point (doc/notes/ff-hot-operating-point.md). pm_cal and the noise deck reach their operating
points without the transient fallback (doc/notes/pm-operating-point.md). The startup bench checks
a false state held for 1 us, a 10 us and a 1 us supply ramp, and every line, VDIVG and VTRIM0 at
the first trim. At the crossed corner ff_hot_low (ff, 3.0 V, 85 C) VDIVG misses the first trim by
0.16 us, and the top bench there still reads linearity 0.185 LSB and wake 22.79 us
(doc/notes/crossed-corners.md).

Three builds of the filtered bias lines, a parked narrow rotation loop and a 40 kOhm R_cal were
simulated but are not in this design (doc/notes/quiet-lines-integration.md). The third gave a
noise estimate of 114.6 uVrms at tt and 114.0 at ss_cold, but wake 25.72 us at tt and 25.07 us
at ff_hot and linearity 1.34 LSB at ss_cold. Longer divider units brought the divider's own
carry to 0.237 LSB at 3 sigma at tt but lost the wake row (doc/notes/div-carry-mismatch.md).

## Blocks

| block | file | does |
|---|---|---|
| caldac_bias | analog/caldac_bias.spice | bandgap-type core of pnpMPA and rppd with a start-up that runs until both a mirror copy and the drop across R1 read a running core, `bias_ok` from the core and a supply ramp detector, a down shifter that reads low while AVDD is absent, VBP, VBC and VDIVG from replicas (VDIVG held low by a boost until `bias_ok`), VTRIM0 from a replica cell, buffered VCM and VCMC, the IREF and IOFF sinks and the bias currents of the OTA and the I-V stage |
| caldac_array | analog/caldac_array.spice | 17 cells, each a MAIN and TRIM pMOS under a shared cascode, four steering paths (S, CAL, DIV, DUMP), a transmission-gate hold switch, a 1 pF hold capacitor and six-device level shifters |
| caldac_calota | analog/caldac_calota.spice | two-stage Miller OTA with R_cal to VCMC, a wide and a narrow loop and a preset follower; CALG tied to AVDD in power-down |
| caldac_div | analog/caldac_div.spice | pMOS common-gate splitter of 256 units at VDIVG, every branch steered to S or VSS |
| caldac_iv | analog/caldac_iv.spice | two-stage opamp with a class-AB output, R_f of 10.25 kOhm and C_f of 10 pF |
| caldac_seq | rtl/caldac_seq.sv | OFF, START (until a fresh `bias_ok`), PRESET (20 clocks), BURST (17 slots of 6), ROTATE (17 slots of 8, direction from a 15-bit LFSR each pass), role map, LOAD/CODE register with codes applied at slot boundaries, and root clock gate; EN low clears every flip-flop at once, and every trk is high in OFF |
| caldac_thermo | rtl/caldac_thermo.sv | thermometer and LSB decode of the complemented code |

In every slot the cell in calibration is read in a measure clock with the OTA parked at VTRIM0,
tracks with the wide loop, and is held one clock before it leaves CAL while the spare plays its
role. The rotation uses the wide loop as well, because switching to the narrow mode before the
hold left a 0.14% step (doc/notes/seq-rotation-narrow-step.md). `doc/design_review.rst` lists
the faults found in the plan and the runs that cover them, and `doc/notes/` keeps a note for each
design failure met so far.

## Set-up

The machine image provides ngspice, Icarus Verilog, Yosys, OpenSTA, the IHP SG13G2 PDK under
`$PDK_ROOT` and `signoff`. Two commands prepare a clone:

```
python3 -m pip install numpy pytest
make build
```

`make` runs the top bench at the typical corner and prints its figures. `make test` runs the
tests of the measurement scripts and the sequencer's enable testbench in Icarus, on the RTL and
on the synthesised netlist (doc/notes/seq-enable-clear.md). `make sim BENCH=noise CORNER=ff_hot`
runs one bench at one corner, and `make signoff` runs the whole check. `make crossed` runs each
block's shortest bench at the crossed corners of `benches/crossed.toml`, outside CI, and
`make crossed CROSSED_BENCHES=top` the top bench there (doc/notes/crossed-corners.md). `make nodesets` rewrites the nodeset section of the pm_cal deck
after a block changes (doc/notes/pm-operating-point.md).

The project needs `signoff`, the sign-off tool of this workplace, which judges every bench
against the locked limits in `signoff/caldac.limits.toml`. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending` with its reason.

## CPU time

Each ngspice run uses one thread. The top and spread decks run at reltol 1e-4 with KLU and a 20 ns
print step, and the noise deck at reltol 1e-4, each chosen from runs with reltol halved
(doc/notes/bench-tolerances.md). The times below come from run S, the whole `.ci/run` of commit
92b5aa3 in a fresh clone with an empty HOME on 8 cores. They are CPU seconds of each ngspice
process, read from /proc every 3 s by a sampler run beside the check (not part of the project),
with up to eight runs sharing the eight cores. The power-down bench prints the CPU time of its two
decks itself.

| bench | deck length | CPU seconds at tt | budget (revision 2.1) |
|---|---|---|---|
| top | 52.1 us transient | 831 (ss_cold 807, ff_hot 855) | 800 |
| spread (one sample) | 47 us transient | ss_cold 707 to 739, ff_hot 796 to 865 | 600 |
| pdown (both decks, as printed) | converter 29.2 us, cells 1.5 us | 455 (170 + 285; ss_cold 453, ff_hot 465) | 450 |
| noise | three .noise runs | 79 (ss_cold 541, ff_hot 57) | 120 |
| pm_iv | six AC runs | 99 (ss_cold 107, ff_hot 85) | 120 |
| pm_cal | six AC runs | 45 (ss_cold 67, ff_hot 74) | 120 |
| droop (ff_hot) | 60 us transient | 160 | 120 |
| startup | one transient of four instances | 92 (ss_cold 85, ff_hot 81) | 150 |

Run S took 29.4 minutes of wall time and 10,460 CPU seconds (173.4 minutes user and 0.9 minutes
system time), 10,360 of them in ngspice. The same check took 10,930 CPU seconds in run P (commit
4ffd620) and 12,080 in run Q (commit d1f7b8a) on the same machine, so the whole check varies by
about 10% from run to run, and pdown read 412 to 440 CPU s in run P. Every bench over its budget
is listed under cpu-budget in `signoff/pending`.
