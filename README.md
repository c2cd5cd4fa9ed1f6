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

RESULTS_TABLE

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

CPU_TABLE
