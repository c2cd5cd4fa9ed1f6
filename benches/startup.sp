caldac_bias start-up from enable, from the false state and from two supply ramps

* Instance 1 is enabled at tenable with AVDD steady. Instance 2 has pd_n high from the start with
* its core held in the state near 39% of I_B until thold. Instances 3 and 4 have pd_n high while AVDD ramps
* from 0 to vdd in tramp and tramp_fast, with DVDD up and the bias_ok latch forced high. fast falls
* tfast after enable or the release, as READY would drop it. In the ramp instances it falls at
* tfast_ramp, after the first trim of both, because bias_ok comes up to 12 us after the end of a
* 1 us ramp.
.param tenable=1u thold=1u tramp=10u tramp_fast=1u tfast=6u tfast_ramp=21u

* LOADS
* The cells' trims are off, so their current reads VBP alone. Sixteen cells feed S as one
* instance of m=16 (no mismatch here) and one feeds the divider, which is one pair of all its units.
.subckt startup_load AVDD VBP VBC VTRIM0 VDIVG VCM VCMC IREF IOFF IB_OTA IB_IV
xmain mid VBP AVDD AVDD sg13_hv_pmos w=16u l=4u m=16
xtrim mid AVDD AVDD AVDD sg13_hv_pmos w=0.6u l=6u m=16
xcasc s VBC mid AVDD sg13_hv_pmos w=8u l=1u m=16
vs s 0 1.5
xfmain fmid VBP AVDD AVDD sg13_hv_pmos w=16u l=4u
xftrim fmid AVDD AVDD AVDD sg13_hv_pmos w=0.6u l=6u
xfcasc div VBC fmid AVDD sg13_hv_pmos w=8u l=1u
xdiva divmid VDIVG div div sg13_hv_pmos w=385.5u l=8u ng=257
xdivb divout VDIVG divmid div sg13_hv_pmos w=385.5u l=8u ng=257
vdivout divout 0 1.5

* the calibration OTA's follower input on VTRIM0
xpreset 0 VTRIM0 0 0 sg13_hv_nmos w=0.5u l=14u

* sinks into S and CAL, R_cal on VCMC, the I-V input on VCM, the two diode loads
rir IREF cal 1k
vcal cal 0 1.5
rof IOFF sum 1k
vsum sum 0 1.5
xrcal VCMC rcal 0 rppd w=0.5u l=194u b=0
vrcal rcal 0 1.5
xvcmload 0 VCM 0 0 sg13_hv_nmos w=20u l=1u
vibota IB_OTA ota_diode 0
xotaload ota_diode ota_diode AVDD AVDD sg13_hv_pmos w=4u l=2u
vibiv IB_IV iv_diode 0
xivload iv_diode iv_diode AVDD AVDD sg13_hv_pmos w=4u l=2u
.ends startup_load

* SUPPLIES
vavdd1 avdd1 0 {vdd}
vavdd2 avdd2 0 {vdd}
vavdd3 avdd3 0 pwl(0 0 {tramp} {vdd})
vavdd4 avdd4 0 pwl(0 0 {tramp_fast} {vdd})
vdvdd dvdd 0 {dvdd}

* CONTROLS
* through 2 kOhm with 0.2 ns edges, as a standard cell drives them
vpd1 pd1_drive 0 pwl(0 0 {tenable} 0 {tenable+0.2n} {dvdd})
vfast1 fast1_drive 0 pwl(0 0 {tenable} 0 {tenable+0.2n} {dvdd} {tenable+tfast} {dvdd} {tenable+tfast+0.2n} 0)
vpd2 pd2_drive 0 {dvdd}
vfast2 fast2_drive 0 pwl(0 {dvdd} {thold+tfast} {dvdd} {thold+tfast+0.2n} 0)
vfast3 fast3_drive 0 pwl(0 {dvdd} {tfast_ramp} {dvdd} {tfast_ramp+0.2n} 0)
vfast4 fast4_drive 0 pwl(0 {dvdd} {tfast_ramp} {dvdd} {tfast_ramp+0.2n} 0)
rpd1 pd1_drive pd_n1 2k
rpd2 pd2_drive pd_n2 2k
rpd3 pd2_drive pd_n3 2k
rpd4 pd2_drive pd_n4 2k
rfast1 fast1_drive fast1 2k
rfast2 fast2_drive fast2 2k
rfast3 fast3_drive fast3 2k
rfast4 fast4_drive fast4 2k

* INSTANCES
xdut1 avdd1 dvdd 0 pd_n1 fast1 bias_ok1 vbp1 vbc1 vcm1 vcmc1 vtrim1 vdivg1 iref1 ioff1 ib_ota1 ib_iv1 caldac_bias
xdut2 avdd2 dvdd 0 pd_n2 fast2 bias_ok2 vbp2 vbc2 vcm2 vcmc2 vtrim2 vdivg2 iref2 ioff2 ib_ota2 ib_iv2 caldac_bias
xdut3 avdd3 dvdd 0 pd_n3 fast3 bias_ok3 vbp3 vbc3 vcm3 vcmc3 vtrim3 vdivg3 iref3 ioff3 ib_ota3 ib_iv3 caldac_bias
xdut4 avdd4 dvdd 0 pd_n4 fast4 bias_ok4 vbp4 vbc4 vcm4 vcmc4 vtrim4 vdivg4 iref4 ioff4 ib_ota4 ib_iv4 caldac_bias
xload1 avdd1 vbp1 vbc1 vtrim1 vdivg1 vcm1 vcmc1 iref1 ioff1 ib_ota1 ib_iv1 startup_load
xload2 avdd2 vbp2 vbc2 vtrim2 vdivg2 vcm2 vcmc2 iref2 ioff2 ib_ota2 ib_iv2 startup_load
xload3 avdd3 vbp3 vbc3 vtrim3 vdivg3 vcm3 vcmc3 iref3 ioff3 ib_ota3 ib_iv3 startup_load
xload4 avdd4 vbp4 vbc4 vtrim4 vdivg4 vcm4 vcmc4 iref4 ioff4 ib_ota4 ib_iv4 startup_load

* FALSE STATE
* Core nodes at 0.47 V, where R2 alone carries the branch current (0.97 uA) and R1 almost nothing,
* the mirror and amplifier at that current, and every detector of the start-up reading a running
* core, so the start-up must find the state from the core itself. Three switches hold the core
* nodes there until thold, because the devices' inner nodes start at zero and would otherwise
* pull the core out of the state within 20 ns. A start-up that senses only the mirror stays in
* the state after the release.
vfalse false_level 0 0.47
vhold hold_drive 0 pwl(0 {vdd} {thold} {vdd} {thold+0.2n} 0)
xholda xdut2.core_a hold_drive false_level 0 sg13_hv_nmos w=4u l=0.45u
xholdb xdut2.core_b hold_drive false_level 0 sg13_hv_nmos w=4u l=0.45u
xholde xdut2.core_e hold_drive false_level 0 sg13_hv_nmos w=4u l=0.45u
.ic v(xdut2.core_a)=0.47 v(xdut2.core_b)=0.47 v(xdut2.core_e)=0.47
.ic v(xdut2.pgate)={vdd-0.94} v(xdut2.amp_out)=0.71 v(xdut2.amp_z)=0.71 v(xdut2.xampc.1)=0.71 v(xdut2.amp_mirror)=0.71 v(xdut2.amp_tail)=1.4
.ic v(xdut2.on_h)={vdd} v(xdut2.off_h)=0 v(xdut2.sense)={vdd} v(xdut2.kick)={vdd}
.ic v(xdut2.ptat_cmp)=1.5 v(xdut2.ptat_n)=0 v(xdut2.ptat)={vdd} v(vcm2)=0.58 v(xdut2.xcml.1)=0.58

* AVDD has long been steady in instances 1 and 2. A MIM capacitor's plate is an inner node of
* its model, so each capacitor's node gets its own initial condition.
.ic v(xdut1.avdd_lag)={vdd} v(xdut1.xlagc.1)={vdd} v(xdut2.avdd_lag)={vdd} v(xdut2.xlagc.1)={vdd}

* BIAS_OK LATCH
* forced high at the start of both ramps, as a DVDD power-up may leave it
.ic v(xdut3.xokdown.nb)=0 v(xdut3.xokdown.nt)={dvdd} v(bias_ok3)={dvdd}
.ic v(xdut4.xokdown.nb)=0 v(xdut4.xokdown.nt)={dvdd} v(bias_ok4)={dvdd}

.options method=gear reltol=1e-4

.control
save v(dvdd) vavdd1#branch vibota1#branch vibiv1#branch
+ v(bias_ok1) v(bias_ok2) v(bias_ok3) v(bias_ok4)
+ v(xdut1.core_b) v(xdut1.core_e) v(xdut2.core_b) v(xdut2.core_e)
+ v(xdut3.core_b) v(xdut3.core_e) v(xdut4.core_b) v(xdut4.core_e)
+ v(vtrim1) v(vtrim2) v(vtrim3) v(vtrim4) v(vdivg1) v(vdivg2) v(vdivg3) v(vdivg4)
+ v(vcm1) v(vcm2) v(vcm3) v(vcm4) v(vcmc1) v(vcmc2) v(vcmc3) v(vcmc4)
+ v.xload1.vs#branch v.xload2.vs#branch v.xload3.vs#branch v.xload4.vs#branch
+ v.xload1.vcal#branch v.xload2.vcal#branch v.xload3.vcal#branch v.xload4.vcal#branch
+ v.xload1.vsum#branch v.xload2.vsum#branch v.xload3.vsum#branch v.xload4.vsum#branch
+ v.xload1.vdivout#branch v.xload1.vibota#branch v.xload1.vibiv#branch
+ v(vbp1) v(vbc1) v(xdut1.iref_gate) v(xdut1.ioff_gate) v(xload1.div) v(xdut2.sense_n)
* uic: the ramps start from a dead circuit and instance 2 from its forced state
tran 20n 24u uic
let failed = 0
let dvdd_level = v(dvdd)[0]

* START TIMES
* t0 is enable (1), the release of the forced state (2) or the ramp's end (3, 4); the lines count only until fast
* falls, and the first trim follows bias_ok by 3.58 us (two synchroniser clocks and 20 of PRESET).
compose start_at values 1e-6 1e-6 10e-6 1e-6
compose fast_at values 7e-6 7e-6 21e-6 21e-6
let trim_delay = 3.58e-6
let start_us = vector(4)
let ok_us = vector(4)
let lines_us = vector(4)
let trim_margin_us = vector(4)

* ALIASES
* A control variable cannot stand in front of a dot, so each instance's vectors get plain names.
* core is I_B x R2 from the core nodes; 8.52 is R2 / R1 from the drawn lengths.
let core1 = v(xdut1.core_b) + 8.52 * (v(xdut1.core_b) - v(xdut1.core_e))
let core2 = v(xdut2.core_b) + 8.52 * (v(xdut2.core_b) - v(xdut2.core_e))
let core3 = v(xdut3.core_b) + 8.52 * (v(xdut3.core_b) - v(xdut3.core_e))
let core4 = v(xdut4.core_b) + 8.52 * (v(xdut4.core_b) - v(xdut4.core_e))
let cells1 = i(v.xload1.vs)
let cells2 = i(v.xload2.vs)
let cells3 = i(v.xload3.vs)
let cells4 = i(v.xload4.vs)
let sinkref1 = i(v.xload1.vcal)
let sinkref2 = i(v.xload2.vcal)
let sinkref3 = i(v.xload3.vcal)
let sinkref4 = i(v.xload4.vcal)
let sinkoff1 = i(v.xload1.vsum)
let sinkoff2 = i(v.xload2.vsum)
let sinkoff3 = i(v.xload3.vsum)
let sinkoff4 = i(v.xload4.vsum)

foreach inst 1 2 3 4
  let t0 = start_at[$inst - 1]
  let tf = fast_at[$inst - 1]

  * CORE
  meas tran core_fin avg core$inst from=23u to=24u
  let err = abs(core$inst / core_fin - 1) * (time gt t0)
  meas tran err_max max err
  let t_core = -1
  if err_max lt 0.01
    let t_core = t0
  else
    meas tran t_core when err=0.01 cross=last
  end
  let err = err * (time lt tf)
  meas tran err_max max err
  let t_settled = -1
  if err_max lt 2e-4
    let t_settled = t0
  else
    meas tran t_settled when err=2e-4 cross=last
  end

  * LINES
  * last exit from a 0.02% band around the final value, between t0 and the fall of fast
  let t_lines = t0
  let missing = 0
  foreach line cells sinkref sinkoff vcm vcmc vtrim vdivg
    meas tran line_fin avg $line$inst from=23u to=24u
    let err = abs($line$inst / line_fin - 1) * (time gt t0) * (time lt tf)
    meas tran err_max max err
    let t_line = -1
    if err_max lt 2e-4
      let t_line = t0
    else
      meas tran t_line when err=2e-4 cross=last
    end
    if t_line lt 0
      echo "startup: instance $inst: no settling point for $line$inst"
      let missing = 1
    end
    if t_line gt t_lines
      let t_lines = t_line
    end
  end

  * BIAS_OK
  * its first rise after the 10 ns in which the uic start resolves the latch; it must stay low
  * from then until the core has settled to 0.02%
  let okn = v(bias_ok$inst) / dvdd_level
  let t_ok = -1
  meas tran t_ok when okn=0.5 rise=1 td=10n
  if t_core lt 0 or t_settled lt 0 or t_ok lt 0 or missing gt 0
    echo "startup: instance $inst: a measurement found no point"
    let failed = 1
  else
    * From the held false state the core only has to settle by the first trim, because the kick
    * runs until R1 carries current, later than after an enable.
    if $inst eq 2
      meas tran early max okn from=10n to=$&t0
      if early gt 0.5
        echo "startup: instance 2: bias_ok was high while the core was held"
        let failed = 1
      end
      if t_settled gt t_ok + trim_delay
        echo "startup: instance 2: the core had not settled to 0.02% by the first trim"
        let failed = 1
      end
    else
      meas tran early max okn from=10n to=$&t_settled
      if early gt 0.5
        echo "startup: instance $inst: bias_ok was high before the core settled"
        let failed = 1
      end
      if t_ok lt t_settled
        echo "startup: instance $inst: bias_ok rose before the core settled to 0.02%"
        let failed = 1
      end
    end
    * The forced state sets the core alone and its lines start from zero, which no real state
    * does, so instance 2 is held to its core and bias_ok only.
    if $inst ne 2
      if t_lines ge tf - 10e-9
        echo "startup: instance $inst: a line had not settled when fast fell"
        let failed = 1
      end
      if t_lines gt t_ok + trim_delay
        echo "startup: instance $inst: a line had not settled by the first trim"
        let failed = 1
      end
    end
  end
  let start_us[$inst - 1] = (t_core - t0) * 1e6
  let ok_us[$inst - 1] = (t_ok - t0) * 1e6
  let lines_us[$inst - 1] = (t_lines - t0) * 1e6
  let trim_margin_us[$inst - 1] = (t_ok + trim_delay - t_lines) * 1e6
end
* HELD FALSE STATE
* sense_n must read a dead core 10 ns before the release at thold, so that the kick is still on
meas tran held_sense_n find v(xdut2.sense_n) at=0.99u
if held_sense_n lt 1.0
  echo "startup: instance 2: the start-up read the held false state as a running core"
  let failed = 1
end

let start_us1 = start_us[0]
let start_us2 = start_us[1]
let start_us3 = start_us[2]
let start_us4 = start_us[3]
let ok_us1 = ok_us[0]
let ok_us2 = ok_us[1]
let ok_us3 = ok_us[2]
let ok_us4 = ok_us[3]
let lines_us1 = lines_us[0]
let lines_us3 = lines_us[2]
let lines_us4 = lines_us[3]
print start_us1 start_us2 start_us3 start_us4 ok_us1 ok_us2 ok_us3 ok_us4 lines_us1 lines_us3 lines_us4

* PEDESTAL
* step on the gate lines 0.5 us after fast falls, past the edge's own glitch, instance 1
meas tran vbp_before avg v(vbp1) from=6.5u to=7u
meas tran vbp_after find v(vbp1) at=7.5u
let ped_vbp = abs(vbp_after - vbp_before)
meas tran irg_before avg v(xdut1.iref_gate) from=6.5u to=7u
meas tran irg_after find v(xdut1.iref_gate) at=7.5u
let ped_iref = abs(irg_after - irg_before)
meas tran ofg_before avg v(xdut1.ioff_gate) from=6.5u to=7u
meas tran ofg_after find v(xdut1.ioff_gate) at=7.5u
let ped_ioff = abs(ofg_after - ofg_before)

* END VALUES, INSTANCE 1
meas tran vbp_end avg v(vbp1) from=23u to=24u
meas tran vbc_end avg v(vbc1) from=23u to=24u
meas tran vtrim_end avg v(vtrim1) from=23u to=24u
meas tran vdivg_end avg v(vdivg1) from=23u to=24u
meas tran div_end avg v(xload1.div) from=23u to=24u
meas tran vcm_end avg v(vcm1) from=23u to=24u
meas tran vcmc_end avg v(vcmc1) from=23u to=24u
meas tran iref_end avg i(v.xload1.vcal) from=23u to=24u
meas tran ioff_end avg i(v.xload1.vsum) from=23u to=24u
meas tran cell_end avg i(v.xload1.vdivout) from=23u to=24u
meas tran cells_end avg i(v.xload1.vs) from=23u to=24u
meas tran avdd_end avg i(vavdd1) from=23u to=24u
meas tran ibota_end avg i(v.xload1.vibota) from=23u to=24u
meas tran ibiv_end avg i(v.xload1.vibiv) from=23u to=24u

if failed eq 0
  * the row's figure: enable and both ramps; the forced state is printed beside it
  let t_start_us = start_us[0]
  if start_us[2] gt t_start_us
    let t_start_us = start_us[2]
  end
  if start_us[3] gt t_start_us
    let t_start_us = start_us[3]
  end
  let t_false_us = start_us[1]
  let t_bias_ok_us = ok_us[0]
  let t_bias_ok_ramp_us = ok_us[2]
  if ok_us[3] gt t_bias_ok_ramp_us
    let t_bias_ok_ramp_us = ok_us[3]
  end
  let t_lines_us = lines_us[0]
  let trim_margin_min_us = trim_margin_us[0]
  if trim_margin_us[2] lt trim_margin_min_us
    let trim_margin_min_us = trim_margin_us[2]
  end
  if trim_margin_us[3] lt trim_margin_min_us
    let trim_margin_min_us = trim_margin_us[3]
  end
  let ped_vbp_uv = ped_vbp * 1e6
  let ped_iref_uv = ped_iref * 1e6
  let ped_ioff_uv = ped_ioff * 1e6
  let iref_ua = -iref_end * 1e6
  let ioff_ua = -ioff_end * 1e6
  let cell_ua = cell_end * 1e6
  let ib_ota_ua = abs(ibota_end) * 1e6
  let ib_iv_ua = abs(ibiv_end) * 1e6
  * the bias alone, without the cells and the two diode loads
  let bias_ua = -avdd_end * 1e6 - (cells_end + cell_end) * 1e6 - ib_ota_ua - ib_iv_ua
  print t_start_us t_false_us t_bias_ok_us t_lines_us t_bias_ok_ramp_us trim_margin_min_us
  print vbp_end vbc_end vtrim_end vdivg_end div_end vcm_end vcmc_end
  print iref_ua ioff_ua cell_ua ib_ota_ua ib_iv_ua bias_ua
  print ped_vbp_uv ped_iref_uv ped_ioff_uv
end
.endc
.end
