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

All figures come from the schematic (no layout is drawn yet). Run I is the whole `.ci/run` of
commit 3270324 in a fresh clone with an empty HOME on 8 cores, which took 25 minutes and ended
SIGNOFF OPEN with exit code 0. The commits after it change only this README, two notes and the
wording of two rows of `signoff/pending`. Run H, the whole `.ci/run` of the commit before it, gave
the same figures. Every unmet row is on `signoff/pending`.

| row | limit | corners | figure | status | source | run |
|---|---|---|---|---|---|---|
| function_tt | at most 0.5 LSB | tt | 0.113 LSB | met | schematic | I |
| function | at most 0.5 LSB | all | tt 0.113, ss_cold 0.228, ff_hot 0.094 | met | schematic | I |
| swing | at least 2.0 Vpp | all | tt 2.040, ss_cold 2.028, ff_hot 2.049 | met | schematic | I |
| wake | at most 25 us | all | tt 24.25, ss_cold 23.40, ff_hot 24.90 | met on the schematic; the row asks for the extracted array | schematic | I |
| wake_fast (stretch) | at most 15 us | all | as wake | missed | schematic | I |
| refresh | at most 50 us | tt | logic bench not built | open | | |
| cal_spread | at most 0.06 % | ss_cold, ff_hot | ss_cold 0.007 to 0.025 (3 of 3 samples), ff_hot no value (0 of 3 samples) | open | schematic | I |
| uncal_spread (printed) | none | ss_cold, ff_hot | ss_cold 0.20 to 0.28 %, ff_hot no value | printed | schematic | I |
| droop | at most 0.03 % | ff_hot | 0.00104 % | met | schematic | I |
| pm_iv | at least 55 deg | all | tt 65.9, ss_cold 71.2, ff_hot 59.2 | met | schematic | I |
| pm_cal | at least 55 deg | all | tt 60.3, ss_cold 62.2, ff_hot 59.0 | met | schematic | I |
| bias_start | at most 5 us | all | tt 1.78, ss_cold 1.89, ff_hot 1.75 | met | schematic | I |
| noise (estimate) | at most 60 uVrms | all | tt 529.6, ss_cold 510.1, ff_hot 557.3 | missed | schematic | I |
| power_active | at most 3.0 mW | tt | 2.09 mW (logic 0.046 mW from OpenSTA) | met | schematic | I |
| power_down | at most 5 uA | all, 85 C | tt 0.714, ss_cold 0.171, ff_hot 4.116 | met | schematic | I |
| sndr | at least 68 dB | all | model not built | open | | |
| sfdr (stretch) | at least 80 dB | all | model not built | open | | |
| model_agree | at most 0.5 LSB | all | model not built | open | | |
| logic_bench, logic_reset | 0 | tt | logic bench not built | open | | |
| flow_violations, flow_setup, flow_hold | 0 | tt | flow not built | open | | |

The wake row is met at every corner on the schematic since three faults were found in the top
bench's own runs: VDIVG fell through the first burst slots (doc/notes/vdivg-start.md), VTRIM0 sat
45 to 130 mV from the trims (doc/notes/vtrim0-replica.md), and a code step inside a rotation slot
left that cell's trim 0.56% off (doc/notes/code-change-in-slot.md). The planted fault (I-V Miller
capacitors left out) is caught by pm_iv at every corner. signoff noted that the pm_cal deck and
the noise deck at ff_hot reached their operating points only through ngspice's transient fallback.

Three builds of the filtered bias lines, a parked narrow rotation loop and a 40 kOhm R_cal were
simulated but are not in this design (doc/notes/quiet-lines-integration.md). The third gave a
noise estimate of 114.6 uVrms at tt and 114.0 at ss_cold, but wake 25.72 us at tt and 25.07 us
at ff_hot and linearity 1.34 LSB at ss_cold. Longer divider units brought the divider's own
carry to 0.237 LSB at 3 sigma at tt but lost the wake row (doc/notes/div-carry-mismatch.md).

## Blocks

| block | file | does |
|---|---|---|
| caldac_bias | analog/caldac_bias.spice | bandgap-type core of pnpMPA and rppd with its start-up branch, `bias_ok`, VBP, VBC and VDIVG from replicas, VTRIM0 from a replica cell, buffered VCM and VCMC, the IREF and IOFF sinks and the bias currents of the OTA and the I-V stage |
| caldac_array | analog/caldac_array.spice | 17 cells, each a MAIN and TRIM pMOS under a shared cascode, four steering paths (S, CAL, DIV, DUMP), a transmission-gate hold switch, a 1 pF hold capacitor and six-device level shifters |
| caldac_calota | analog/caldac_calota.spice | two-stage Miller OTA with R_cal to VCMC, a wide and a narrow loop and a preset follower |
| caldac_div | analog/caldac_div.spice | pMOS common-gate splitter of 256 units at VDIVG, every branch steered to S or VSS |
| caldac_iv | analog/caldac_iv.spice | two-stage opamp with a class-AB output, R_f of 10.25 kOhm and C_f of 10 pF |
| caldac_seq | rtl/caldac_seq.sv | OFF, START, PRESET (12 clocks), BURST (17 slots of 6), ROTATE (17 slots of 8, direction from a 15-bit LFSR each pass), role map, LOAD/CODE register with codes applied at slot boundaries, and root clock gate |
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
tests of the measurement scripts. `make sim BENCH=noise CORNER=ff_hot` runs one bench at one
corner, and `make signoff` runs the whole check. `make crossed` runs each block's shortest bench
at the crossed corners of `benches/crossed.toml`, outside CI (doc/notes/crossed-corners.md).

The project needs `signoff`, the sign-off tool of this workplace, which judges every bench
against the locked limits in `signoff/caldac.limits.toml`. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending` with its reason.

## CPU time

Each ngspice run uses one thread. The top and spread decks run at reltol 1e-4 with KLU and a
20 ns print step, and the noise deck at reltol 1e-4, each chosen from runs with reltol halved
(doc/notes/bench-tolerances.md). The times below are wall times read from the run folders of run
I, in which eight runs shared the eight cores, so they are close to each run's CPU time. The
power-down bench prints the CPU time of its two decks itself.

| bench | deck length | seconds at tt | budget |
|---|---|---|---|
| top | 52.1 us transient | 998 (ss_cold 972, ff_hot 1039) | 900 |
| spread (one sample) | 47 us transient | 846 to 889 at ss_cold; ff_hot stops in its operating point after about 30 | 900 |
| pdown (both decks) | converter 29.2 us, cells 1.5 us | 478 (214 + 264; ss_cold 481, ff_hot 475) | 600 |
| noise | three .noise runs | 68 (ss_cold 484, ff_hot 235 with the transient operating point) | 120 |
| pm_iv | six AC runs | 111 (ss_cold 114, ff_hot 104) | 120 |
| pm_cal | six AC runs | 251 (ss_cold 257, ff_hot 210) | 120 |
| droop (ff_hot) | 60 us transient | 167 | 120 |
| startup | two transients | 91 (ss_cold 100, ff_hot 99) | 120 |

The whole `.ci/run` of run I took 25 minutes of wall time on 8 cores and 161 minutes of user CPU
time (about 9,700 CPU seconds, against the plan's 12,000 for the whole check). Top, pm_cal and
droop are over their own budgets and are listed in `signoff/pending`.
