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

All figures come from the schematic (no layout is drawn yet). Runs named A are `signoff sim`
runs of commit bc9a579, the current design. Run B is the whole `.ci/run` of commit 6e979d1, before
VCM was buffered and the I-V Miller capacitors were raised. Rows with no value at ff_hot stop
there because the whole-converter operating point fails at the bias core. Every unmet row is on
`signoff/pending`.

| row | limit | corners | figure | status | source | run |
|---|---|---|---|---|---|---|
| function_tt | at most 0.5 LSB | tt | 0.067 LSB | met | schematic | A |
| function | at most 0.5 LSB | all | tt 0.067, ss_cold 0.016, ff_hot no value | open | schematic | A |
| swing | at least 2.0 Vpp | all | tt 2.040, ss_cold 2.028, ff_hot no value | open | schematic | A |
| wake | at most 25 us | all | tt 40.7, ss_cold 40.2, ff_hot no value | missed | schematic | A |
| wake_fast (stretch) | at most 15 us | all | as wake | missed | schematic | A |
| refresh | at most 50 us | tt | logic bench not built | open | | |
| cal_spread | at most 0.06 % | ss_cold, ff_hot | ss_cold 0.0039 to 0.0055 (3 samples), ff_hot no value | open | schematic | A |
| uncal_spread (printed) | none | ss_cold, ff_hot | ss_cold 0.19 to 0.24 % | printed | schematic | A |
| droop | at most 0.03 % | ff_hot | 0.00112 % | met | schematic | A |
| pm_iv | at least 55 deg | all | tt 65.9, ss_cold 71.2, ff_hot 59.2 | met | schematic | A |
| pm_cal | at least 55 deg | all | tt 60.8, ss_cold 63.0, ff_hot 59.7 | met | schematic | A |
| bias_start | at most 5 us | all | tt 1.78, ss_cold 1.89, ff_hot no figure | open | schematic | A |
| noise (estimate) | at most 60 uVrms | all | tt 538, ss_cold 518, ff_hot no value | missed | schematic | A |
| power_active | at most 3.0 mW | tt | 2.05 mW (logic 0.041 mW from OpenSTA) | met | schematic | A |
| power_down | at most 5 uA | all, 85 C | no value: tt and ss_cold stop at 2.1 us and 3.3 us with timestep too small (0.67 uA at tt with the earlier bias, see below) | open | schematic | C |
| sndr | at least 68 dB | all | model not built | open | | |
| sfdr (stretch) | at least 80 dB | all | model not built | open | | |
| model_agree | at most 0.5 LSB | all | model not built | open | | |
| logic_bench, logic_reset | 0 | tt | logic bench not built | open | | |
| flow_violations, flow_setup, flow_hold | 0 | tt | flow not built | open | | |

Outside signoff, the power-down deck of run B (before VCM was buffered) ran to completion in
plain ngspice at tt and 85 C and gave 0.67 uA (0.017 uA converter, 0.658 uA sequencer cells), in
2980 s of CPU time. Run C is the whole `.ci/run` of the final commit; at the time of writing its
power-down runs had reached the state given in the table. The
planted fault (I-V Miller capacitors left out) is caught by pm_iv at every corner in run B.

## Blocks

| block | file | does |
|---|---|---|
| caldac_bias | analog/caldac_bias.spice | bandgap-type core of pnpMPA and rppd with its start-up branch, `bias_ok`, VBP, VBC, VTRIM0 and VDIVG from replicas, buffered VCM and VCMC, the IREF and IOFF sinks and the bias currents of the OTA and the I-V stage |
| caldac_array | analog/caldac_array.spice | 17 cells, each a MAIN and TRIM pMOS under a shared cascode, four steering paths (S, CAL, DIV, DUMP), a transmission-gate hold switch, a 1 pF hold capacitor and six-device level shifters |
| caldac_calota | analog/caldac_calota.spice | two-stage Miller OTA with R_cal to VCMC, a wide and a narrow loop and a preset follower |
| caldac_div | analog/caldac_div.spice | pMOS common-gate splitter of 256 units at VDIVG, every branch steered to S or VSS |
| caldac_iv | analog/caldac_iv.spice | two-stage opamp with a class-AB output, R_f of 10.25 kOhm and C_f of 10 pF |
| caldac_seq | rtl/caldac_seq.sv | OFF, START, PRESET (8 clocks), BURST (17 slots of 6), ROTATE (17 slots of 8, direction from a 15-bit LFSR each pass), role map, LOAD/CODE register and root clock gate |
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
corner, and `make signoff` runs the whole check.

The project needs `signoff`, the sign-off tool of this workplace, which judges every bench
against the locked limits in `signoff/caldac.limits.toml`. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending` with its reason.

## CPU time

Each ngspice run uses one thread, so the wall time of a run is close to its CPU time. The times
below are the wall times of the runs in run B, where eight runs shared the eight cores.

| bench | deck length | seconds at tt |
|---|---|---|
| top | 67.7 us transient | 2288 |
| spread (one sample, ss_cold) | 70 us transient | 2279 to 2330 |
| pdown | 29.2 us transient with 5300 cell transistors | 2980 (plain ngspice, before VCM was buffered) |
| noise | two .noise runs | 45 |
| pm_iv | six AC runs | 112 |
| pm_cal | six AC runs | 194 |
| droop (ff_hot) | 60 us transient | 171 |
| startup | two transients | 79 |

The whole `.ci/run` of run B took 40 minutes of wall time on 8 cores. In it the ff_hot runs of
top and spread stopped at their operating point within a minute and pdown stopped at its time-out,
so a run in which every corner completes will take longer.
