# Quiet bias lines

VCM, VBP, the IREF sink gate and the IOFF sink gate are each filtered far below the audio band.
The series element is an sg13_hv_pmos of 0.3 um by 20 um in weak inversion. Its gate comes from a
replica diode of 2 um by 1 um whose source is the same core node, carrying about 0.2 nA from a
small mirror of the core. The series device then conducts a fixed fraction of the replica current
at zero V_DS, so its resistance follows the replica current and the thermal voltage rather than
the threshold. The rest of the RC is cap_cmim.

| line | core node | MIM | bypass, dummy | R (GOhm) tt / ss_cold / ff_hot |
|---|---|---|---|---|
| VBP | vbp_core | 4 pF to AVDD | 1 um, 0.5 um | 9.4 / 8.8 / 10.1 |
| VCM | vcm_line | 10 pF | 3 um, 1.7 um | 9.4 / 8.8 / 10.2 |
| IREF gate | iref_core | 4 pF | 3 um, 1.5 um | 9.5 / 8.9 / 10.2 |
| IOFF gate | ioff_core | 3 pF | 3 um, 1.5 um | 9.4 / 8.9 / 10.2 |

The series device, the bypass switch and its dummy have their wells on the core node, so with the
bypass open no junction on the filtered side has a voltage across it. The bypass is closed while
`fast` is high and in power-down, and power-down pulls only the core nodes. The replica gate is
tied to its core node until bias_ok and then falls to its level at the replica current, which
takes about 100 us. Until then the series device is even higher in resistance, which only holds
the line harder.

## Results

`benches/startup.sp` on the schematic. Release and leakage figures are in LSB at OUT.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| t_start_us | 1.09 | 1.30 | 0.93 |
| bias_ok after enable (us) | 2.35 | 2.93 | 1.89 |
| core within 0.02% (us) | 1.58 | 1.93 | 1.68 |
| core kick at the boost end (%) | 0.42 | 0.28 | 0.49 |
| vbp, vcm, iref, ioff release | 0.009, 0.002, 0.030, 0.010 | 0.000, 0.016, 0.034, 0.005 | 0.022, 0.003, 0.039, 0.009 |
| every leakage figure | below 1e-8 | below 1e-10 | below 3e-6 |
| filter corner VBP, VCM, IREF, IOFF (Hz) | 1.87, 1.66, 3.00, 2.78 | 1.94, 1.61, 3.01, 2.89 | 1.78, 1.70, 2.95, 2.60 |
| bias supply (uA) | 74.7 | 67.6 | 82.8 |

## Start-up

The core loop has a 40 kOhm zero in series with its 2 pF capacitor. The core is then within
0.02% of its final current 1.6 us after enable at tt (1.9 us at ss_cold and 1.7 us at ff_hot),
and bias_ok follows a 425 kOhm, 8.9 pF delay.

Until bias_ok each leg runs at about twice its current at nearly its final level:

- IREF and IOFF get a second mirror source, and a switch shorts most of the degeneration of the
  diode so that the gate stays within about 10 mV of its level.
- VBP gets a second replica leg (diode and sink) joined to vbp_core by one switch.
- VCM drives its filter from a second follower outside the buffer loop, whose sink is tripled.

The boost devices are switched at their gates through pass switches, and each pull to a rail waits
for a later edge (ok_h, ok_late, ok_end) than the pass switch it follows.

## Failures met on the way

All runs are `benches/startup.sp` or scratch copies of it, on the schematic.

- **Core in its false state from enable.** Two boost sources of 20 um by 4 um on the mirror gate
  landed the core at core_b = 0.46 V instead of 0.737 V (tt). The boost sources are now
  5 um by 1 um and are switched off the mirror gate after bias_ok.
- **VCM rang for microseconds.** With the filter on the output of the VCM buffer loop, VCM rang
  by 10 mV 0.5 us after bias_ok at tt and was 0.46 mV off 2 us later at ss_cold. A second
  follower outside the loop, sharing the gate of the loop's follower, now drives the filter.
- **A current boost moved the lines.** Doubling only the source current put IREF 0.4 V and IOFF
  0.6 V above their levels (tt). Shorting part of the degeneration brought this to about 10 mV.
- **The boost end kicked the core.** Switches in the drains of the boost sources kicked the core
  by 0.58%, and a pass switch that opened after its pull-up closed shorted the mirror gate to
  AVDD (95%, tt). With gate switching in the order above and a half-size dummy on the pass switch
  the kick is 0.42% at tt, 0.27% at ss_cold and 0.49% at ff_hot, and the core recovers within
  about 0.5 us.
- **VBP jumped by 45 mV at bias_ok.** A slow okb_h left the boost sink's pass switch half open
  while its pull-down closed, which pulled ngate down. The pass switches now take the sharp
  ok_late.
- **The replica gate drew current from the core node.** Charged from VSS, the replica gate took
  nanoamperes from its core node for microseconds (about C n U_T / t), which moved iref_core by
  36 uV and vcm_line by 38 uV between the release and 20 us (tt). The gate is now tied to the
  core node until bias_ok, so the core node never supplies more than the replica current.
- **The core rang.** Without the zero the core reached 0.02% only 2.5 us after enable at tt and
  2.75 us at ss_cold, so no RC delay met both the 0.02% and the 3 us limit over the corners.
- **VCM pedestal.** With a half-size dummy the VCM line stepped by +63 uV at ff_hot and +42 uV at
  ss_cold when `fast` fell, and by -88 uV and -58 uV with a 2 um dummy. The dummy is 1.7 um.

## Leakage

At a DC point with `fast` low the lines are not resolved: the operating point converges only with
a 10 TOhm shunt on every node, which moves VBP by up to 0.8 V. The startup bench therefore takes
the leakage at the point with `fast` high, with the dummy standing for the off switch, and the
resistance from the series device's conductance there. The models give no gate current for these
devices and almost no junction current at zero bias, so every leakage figure is far below 0.1 LSB.
On silicon the off switch's GIDL and the junctions decide it.

## Open issues

- **VTRIM0 settling.** The quarter cell has a high output impedance, and with the bench's 1 pF
  on VTRIM0 it is not within 0.02% when `fast` falls (`lines_late_at_release` is 1 at every
  corner). Its real load is the OTA's + input alone.
- **DC points.** The startup bench reaches its two DC points only with nodesets on the core and
  the latches, a 10 TOhm shunt and 500 iterations, and a small change of the bench's loads was
  enough to make them fail at ss_cold and ff_hot (the bench then prints `dc_point_dead = 1`).
- **Noise.** The operating point of the noise deck with `fast` low does not converge with these
  lines, even from nodesets at the solution with `fast` high, so no `.noise` figure exists yet.
- **Margin at ff_hot.** The core is within 0.02% 0.2 us before bias_ok.
