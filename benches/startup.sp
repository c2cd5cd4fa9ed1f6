caldac_bias start-up from enable and from a supply ramp

* Instance 1 is enabled at tenable with AVDD steady. Instance 2 has pd_n high while AVDD ramps
* from 0 to vdd in tramp. fast falls tfast after each start, as READY would drop it.
.param tenable=1u tramp=10u tfast=6u

* SUPPLIES
vavdd1 avdd1 0 {vdd}
vavdd2 avdd2 0 pwl(0 0 {tramp} {vdd})
vdvdd dvdd 0 {dvdd}

* CONTROLS
* through 2 kOhm with 0.2 ns edges, as a standard cell drives them
vpd1 pd1_drive 0 pwl(0 0 {tenable} 0 {tenable+0.2n} {dvdd})
rpd1 pd1_drive pd_n1 2k
vfast1 fast1_drive 0 pwl(0 0 {tenable} 0 {tenable+0.2n} {dvdd} {tenable+tfast} {dvdd} {tenable+tfast+0.2n} 0)
rfast1 fast1_drive fast1 2k
vpd2 pd2_drive 0 {dvdd}
rpd2 pd2_drive pd_n2 2k
vfast2 fast2_drive 0 pwl(0 {dvdd} {tramp+tfast} {dvdd} {tramp+tfast+0.2n} 0)
rfast2 fast2_drive fast2 2k

* INSTANCE 1
xdut1 avdd1 dvdd 0 pd_n1 fast1 bias_ok1 vbp1 vbc1 vcm1 vcmc1 vtrim1 vdivg1 iref1 ioff1 ib_ota1 ib_iv1 caldac_bias

* unit cells with the trims off, so their current reads VBP alone; cell 16 feeds the divider
xmain1_0 mid1_0 vbp1 avdd1 avdd1 sg13_hv_pmos w=16u l=4u
xtrim1_0 mid1_0 avdd1 avdd1 avdd1 sg13_hv_pmos w=0.6u l=6u
xcasc1_0 s1 vbc1 mid1_0 avdd1 sg13_hv_pmos w=8u l=1u
xmain1_1 mid1_1 vbp1 avdd1 avdd1 sg13_hv_pmos w=16u l=4u
xtrim1_1 mid1_1 avdd1 avdd1 avdd1 sg13_hv_pmos w=0.6u l=6u
xcasc1_1 s1 vbc1 mid1_1 avdd1 sg13_hv_pmos w=8u l=1u
xmain1_2 mid1_2 vbp1 avdd1 avdd1 sg13_hv_pmos w=16u l=4u
xtrim1_2 mid1_2 avdd1 avdd1 avdd1 sg13_hv_pmos w=0.6u l=6u
xcasc1_2 s1 vbc1 mid1_2 avdd1 sg13_hv_pmos w=8u l=1u
xmain1_3 mid1_3 vbp1 avdd1 avdd1 sg13_hv_pmos w=16u l=4u
xtrim1_3 mid1_3 avdd1 avdd1 avdd1 sg13_hv_pmos w=0.6u l=6u
xcasc1_3 s1 vbc1 mid1_3 avdd1 sg13_hv_pmos w=8u l=1u
xmain1_4 mid1_4 vbp1 avdd1 avdd1 sg13_hv_pmos w=16u l=4u
xtrim1_4 mid1_4 avdd1 avdd1 avdd1 sg13_hv_pmos w=0.6u l=6u
xcasc1_4 s1 vbc1 mid1_4 avdd1 sg13_hv_pmos w=8u l=1u
xmain1_5 mid1_5 vbp1 avdd1 avdd1 sg13_hv_pmos w=16u l=4u
xtrim1_5 mid1_5 avdd1 avdd1 avdd1 sg13_hv_pmos w=0.6u l=6u
xcasc1_5 s1 vbc1 mid1_5 avdd1 sg13_hv_pmos w=8u l=1u
xmain1_6 mid1_6 vbp1 avdd1 avdd1 sg13_hv_pmos w=16u l=4u
xtrim1_6 mid1_6 avdd1 avdd1 avdd1 sg13_hv_pmos w=0.6u l=6u
xcasc1_6 s1 vbc1 mid1_6 avdd1 sg13_hv_pmos w=8u l=1u
xmain1_7 mid1_7 vbp1 avdd1 avdd1 sg13_hv_pmos w=16u l=4u
xtrim1_7 mid1_7 avdd1 avdd1 avdd1 sg13_hv_pmos w=0.6u l=6u
xcasc1_7 s1 vbc1 mid1_7 avdd1 sg13_hv_pmos w=8u l=1u
xmain1_8 mid1_8 vbp1 avdd1 avdd1 sg13_hv_pmos w=16u l=4u
xtrim1_8 mid1_8 avdd1 avdd1 avdd1 sg13_hv_pmos w=0.6u l=6u
xcasc1_8 s1 vbc1 mid1_8 avdd1 sg13_hv_pmos w=8u l=1u
xmain1_9 mid1_9 vbp1 avdd1 avdd1 sg13_hv_pmos w=16u l=4u
xtrim1_9 mid1_9 avdd1 avdd1 avdd1 sg13_hv_pmos w=0.6u l=6u
xcasc1_9 s1 vbc1 mid1_9 avdd1 sg13_hv_pmos w=8u l=1u
xmain1_10 mid1_10 vbp1 avdd1 avdd1 sg13_hv_pmos w=16u l=4u
xtrim1_10 mid1_10 avdd1 avdd1 avdd1 sg13_hv_pmos w=0.6u l=6u
xcasc1_10 s1 vbc1 mid1_10 avdd1 sg13_hv_pmos w=8u l=1u
xmain1_11 mid1_11 vbp1 avdd1 avdd1 sg13_hv_pmos w=16u l=4u
xtrim1_11 mid1_11 avdd1 avdd1 avdd1 sg13_hv_pmos w=0.6u l=6u
xcasc1_11 s1 vbc1 mid1_11 avdd1 sg13_hv_pmos w=8u l=1u
xmain1_12 mid1_12 vbp1 avdd1 avdd1 sg13_hv_pmos w=16u l=4u
xtrim1_12 mid1_12 avdd1 avdd1 avdd1 sg13_hv_pmos w=0.6u l=6u
xcasc1_12 s1 vbc1 mid1_12 avdd1 sg13_hv_pmos w=8u l=1u
xmain1_13 mid1_13 vbp1 avdd1 avdd1 sg13_hv_pmos w=16u l=4u
xtrim1_13 mid1_13 avdd1 avdd1 avdd1 sg13_hv_pmos w=0.6u l=6u
xcasc1_13 s1 vbc1 mid1_13 avdd1 sg13_hv_pmos w=8u l=1u
xmain1_14 mid1_14 vbp1 avdd1 avdd1 sg13_hv_pmos w=16u l=4u
xtrim1_14 mid1_14 avdd1 avdd1 avdd1 sg13_hv_pmos w=0.6u l=6u
xcasc1_14 s1 vbc1 mid1_14 avdd1 sg13_hv_pmos w=8u l=1u
xmain1_15 mid1_15 vbp1 avdd1 avdd1 sg13_hv_pmos w=16u l=4u
xtrim1_15 mid1_15 avdd1 avdd1 avdd1 sg13_hv_pmos w=0.6u l=6u
xcasc1_15 s1 vbc1 mid1_15 avdd1 sg13_hv_pmos w=8u l=1u
xmain1_16 mid1_16 vbp1 avdd1 avdd1 sg13_hv_pmos w=16u l=4u
xtrim1_16 mid1_16 avdd1 avdd1 avdd1 sg13_hv_pmos w=0.6u l=6u
xcasc1_16 div1 vbc1 mid1_16 avdd1 sg13_hv_pmos w=8u l=1u
vs1 s1 0 1.5

* the calibration OTA's follower input on VTRIM0
xpreset1 0 vtrim1 0 0 sg13_hv_nmos w=0.5u l=14u

* divider, all 257 units as one pair
xdiva1 divmid1 vdivg1 div1 div1 sg13_hv_pmos w=385.5u l=8u ng=257
xdivb1 divout1 vdivg1 divmid1 div1 sg13_hv_pmos w=385.5u l=8u ng=257
vdivout1 divout1 0 1.5

* sinks into S and CAL, R_cal on VCMC, the I-V input on VCM, the two diode loads
rir1 iref1 cal1 1k
vcal1 cal1 0 1.5
rof1 ioff1 sum1 1k
vsum1 sum1 0 1.5
xrcal1 vcmc1 rcal1 0 rppd w=0.5u l=194u b=0
vrcal1 rcal1 0 1.5
xvcmload1 0 vcm1 0 0 sg13_hv_nmos w=20u l=1u
vibota1 ib_ota1 ota_diode1 0
xotaload1 ota_diode1 ota_diode1 avdd1 avdd1 sg13_hv_pmos w=4u l=2u
vibiv1 ib_iv1 iv_diode1 0
xivload1 iv_diode1 iv_diode1 avdd1 avdd1 sg13_hv_pmos w=4u l=2u

* INSTANCE 2
xdut2 avdd2 dvdd 0 pd_n2 fast2 bias_ok2 vbp2 vbc2 vcm2 vcmc2 vtrim2 vdivg2 iref2 ioff2 ib_ota2 ib_iv2 caldac_bias

* unit cells with the trims off, so their current reads VBP alone; cell 16 feeds the divider
xmain2_0 mid2_0 vbp2 avdd2 avdd2 sg13_hv_pmos w=16u l=4u
xtrim2_0 mid2_0 avdd2 avdd2 avdd2 sg13_hv_pmos w=0.6u l=6u
xcasc2_0 s2 vbc2 mid2_0 avdd2 sg13_hv_pmos w=8u l=1u
xmain2_1 mid2_1 vbp2 avdd2 avdd2 sg13_hv_pmos w=16u l=4u
xtrim2_1 mid2_1 avdd2 avdd2 avdd2 sg13_hv_pmos w=0.6u l=6u
xcasc2_1 s2 vbc2 mid2_1 avdd2 sg13_hv_pmos w=8u l=1u
xmain2_2 mid2_2 vbp2 avdd2 avdd2 sg13_hv_pmos w=16u l=4u
xtrim2_2 mid2_2 avdd2 avdd2 avdd2 sg13_hv_pmos w=0.6u l=6u
xcasc2_2 s2 vbc2 mid2_2 avdd2 sg13_hv_pmos w=8u l=1u
xmain2_3 mid2_3 vbp2 avdd2 avdd2 sg13_hv_pmos w=16u l=4u
xtrim2_3 mid2_3 avdd2 avdd2 avdd2 sg13_hv_pmos w=0.6u l=6u
xcasc2_3 s2 vbc2 mid2_3 avdd2 sg13_hv_pmos w=8u l=1u
xmain2_4 mid2_4 vbp2 avdd2 avdd2 sg13_hv_pmos w=16u l=4u
xtrim2_4 mid2_4 avdd2 avdd2 avdd2 sg13_hv_pmos w=0.6u l=6u
xcasc2_4 s2 vbc2 mid2_4 avdd2 sg13_hv_pmos w=8u l=1u
xmain2_5 mid2_5 vbp2 avdd2 avdd2 sg13_hv_pmos w=16u l=4u
xtrim2_5 mid2_5 avdd2 avdd2 avdd2 sg13_hv_pmos w=0.6u l=6u
xcasc2_5 s2 vbc2 mid2_5 avdd2 sg13_hv_pmos w=8u l=1u
xmain2_6 mid2_6 vbp2 avdd2 avdd2 sg13_hv_pmos w=16u l=4u
xtrim2_6 mid2_6 avdd2 avdd2 avdd2 sg13_hv_pmos w=0.6u l=6u
xcasc2_6 s2 vbc2 mid2_6 avdd2 sg13_hv_pmos w=8u l=1u
xmain2_7 mid2_7 vbp2 avdd2 avdd2 sg13_hv_pmos w=16u l=4u
xtrim2_7 mid2_7 avdd2 avdd2 avdd2 sg13_hv_pmos w=0.6u l=6u
xcasc2_7 s2 vbc2 mid2_7 avdd2 sg13_hv_pmos w=8u l=1u
xmain2_8 mid2_8 vbp2 avdd2 avdd2 sg13_hv_pmos w=16u l=4u
xtrim2_8 mid2_8 avdd2 avdd2 avdd2 sg13_hv_pmos w=0.6u l=6u
xcasc2_8 s2 vbc2 mid2_8 avdd2 sg13_hv_pmos w=8u l=1u
xmain2_9 mid2_9 vbp2 avdd2 avdd2 sg13_hv_pmos w=16u l=4u
xtrim2_9 mid2_9 avdd2 avdd2 avdd2 sg13_hv_pmos w=0.6u l=6u
xcasc2_9 s2 vbc2 mid2_9 avdd2 sg13_hv_pmos w=8u l=1u
xmain2_10 mid2_10 vbp2 avdd2 avdd2 sg13_hv_pmos w=16u l=4u
xtrim2_10 mid2_10 avdd2 avdd2 avdd2 sg13_hv_pmos w=0.6u l=6u
xcasc2_10 s2 vbc2 mid2_10 avdd2 sg13_hv_pmos w=8u l=1u
xmain2_11 mid2_11 vbp2 avdd2 avdd2 sg13_hv_pmos w=16u l=4u
xtrim2_11 mid2_11 avdd2 avdd2 avdd2 sg13_hv_pmos w=0.6u l=6u
xcasc2_11 s2 vbc2 mid2_11 avdd2 sg13_hv_pmos w=8u l=1u
xmain2_12 mid2_12 vbp2 avdd2 avdd2 sg13_hv_pmos w=16u l=4u
xtrim2_12 mid2_12 avdd2 avdd2 avdd2 sg13_hv_pmos w=0.6u l=6u
xcasc2_12 s2 vbc2 mid2_12 avdd2 sg13_hv_pmos w=8u l=1u
xmain2_13 mid2_13 vbp2 avdd2 avdd2 sg13_hv_pmos w=16u l=4u
xtrim2_13 mid2_13 avdd2 avdd2 avdd2 sg13_hv_pmos w=0.6u l=6u
xcasc2_13 s2 vbc2 mid2_13 avdd2 sg13_hv_pmos w=8u l=1u
xmain2_14 mid2_14 vbp2 avdd2 avdd2 sg13_hv_pmos w=16u l=4u
xtrim2_14 mid2_14 avdd2 avdd2 avdd2 sg13_hv_pmos w=0.6u l=6u
xcasc2_14 s2 vbc2 mid2_14 avdd2 sg13_hv_pmos w=8u l=1u
xmain2_15 mid2_15 vbp2 avdd2 avdd2 sg13_hv_pmos w=16u l=4u
xtrim2_15 mid2_15 avdd2 avdd2 avdd2 sg13_hv_pmos w=0.6u l=6u
xcasc2_15 s2 vbc2 mid2_15 avdd2 sg13_hv_pmos w=8u l=1u
xmain2_16 mid2_16 vbp2 avdd2 avdd2 sg13_hv_pmos w=16u l=4u
xtrim2_16 mid2_16 avdd2 avdd2 avdd2 sg13_hv_pmos w=0.6u l=6u
xcasc2_16 div2 vbc2 mid2_16 avdd2 sg13_hv_pmos w=8u l=1u
vs2 s2 0 1.5

* the calibration OTA's follower input on VTRIM0
xpreset2 0 vtrim2 0 0 sg13_hv_nmos w=0.5u l=14u

* divider, all 257 units as one pair
xdiva2 divmid2 vdivg2 div2 div2 sg13_hv_pmos w=385.5u l=8u ng=257
xdivb2 divout2 vdivg2 divmid2 div2 sg13_hv_pmos w=385.5u l=8u ng=257
vdivout2 divout2 0 1.5

* sinks into S and CAL, R_cal on VCMC, the I-V input on VCM, the two diode loads
rir2 iref2 cal2 1k
vcal2 cal2 0 1.5
rof2 ioff2 sum2 1k
vsum2 sum2 0 1.5
xrcal2 vcmc2 rcal2 0 rppd w=0.5u l=194u b=0
vrcal2 rcal2 0 1.5
xvcmload2 0 vcm2 0 0 sg13_hv_nmos w=20u l=1u
vibota2 ib_ota2 ota_diode2 0
xotaload2 ota_diode2 ota_diode2 avdd2 avdd2 sg13_hv_pmos w=4u l=2u
vibiv2 ib_iv2 iv_diode2 0
xivload2 iv_diode2 iv_diode2 avdd2 avdd2 sg13_hv_pmos w=4u l=2u

.options method=gear reltol=1e-4

.control
save v(dvdd) v(bias_ok1) v(bias_ok2) vavdd1#branch vavdd2#branch vibota1#branch vibiv1#branch
+ v(xdut1.core_b) v(xdut1.core_e) v(xdut2.core_b) v(xdut2.core_e)
+ v(vbp1) v(vbc1) v(vtrim1) v(vtrim2) v(vdivg1) v(vdivg2) v(div1) v(div2)
+ v(vcm1) v(vcm2) v(vcmc1) v(vcmc2) vs1#branch vs2#branch vdivout1#branch vdivout2#branch
+ vcal1#branch vcal2#branch vsum1#branch vsum2#branch
+ v(xdut1.iref_gate) v(xdut1.ioff_gate)
* uic: the ramp starts from a dead circuit, and the operating point of two idle instances
* does not converge
tran 2n 20u uic
let failed = 0

* CORE CURRENT
* I_B x R2 from the core nodes; 8.52 is R2 / R1 from the drawn lengths
let core1 = v(xdut1.core_b) + 8.52 * (v(xdut1.core_b) - v(xdut1.core_e))
let core2 = v(xdut2.core_b) + 8.52 * (v(xdut2.core_b) - v(xdut2.core_e))

* SETTLING, INSTANCE 1
* last exit from the band after t0; the lines only until fast falls at tf
let t0 = 1e-6
let tf = t0 + 6e-6
meas tran core_fin avg core1 from=19u to=20u
let err = abs(core1 / core_fin - 1) * (time gt t0)
meas tran err_max max err
let t_core = -1
if err_max lt 0.01
  let t_core = t0
else
  meas tran t_core when err=0.01 cross=last
end
let err = err * (time lt tf)
meas tran err_max max err
let t_core2 = -1
if err_max lt 2e-4
  let t_core2 = t0
else
  meas tran t_core2 when err=2e-4 cross=last
end
meas tran cells_fin avg i(vs1) from=19u to=20u
let err = abs(i(vs1) / cells_fin - 1) * (time gt t0) * (time lt tf)
meas tran err_max max err
let t_cells = -1
if err_max lt 2e-4
  let t_cells = t0
else
  meas tran t_cells when err=2e-4 cross=last
end
meas tran iref_fin avg i(vcal1) from=19u to=20u
let err = abs(i(vcal1) / iref_fin - 1) * (time gt t0) * (time lt tf)
meas tran err_max max err
let t_iref = -1
if err_max lt 2e-4
  let t_iref = t0
else
  meas tran t_iref when err=2e-4 cross=last
end
meas tran ioff_fin avg i(vsum1) from=19u to=20u
let err = abs(i(vsum1) / ioff_fin - 1) * (time gt t0) * (time lt tf)
meas tran err_max max err
let t_ioff = -1
if err_max lt 2e-4
  let t_ioff = t0
else
  meas tran t_ioff when err=2e-4 cross=last
end
meas tran vcm_fin avg v(vcm1) from=19u to=20u
let err = abs(v(vcm1) / vcm_fin - 1) * (time gt t0) * (time lt tf)
meas tran err_max max err
let t_vcm = -1
if err_max lt 2e-4
  let t_vcm = t0
else
  meas tran t_vcm when err=2e-4 cross=last
end
meas tran vcmc_fin avg v(vcmc1) from=19u to=20u
let err = abs(v(vcmc1) / vcmc_fin - 1) * (time gt t0) * (time lt tf)
meas tran err_max max err
let t_vcmc = -1
if err_max lt 2e-4
  let t_vcmc = t0
else
  meas tran t_vcmc when err=2e-4 cross=last
end
meas tran vtrim_fin avg v(vtrim1) from=19u to=20u
let err = abs(v(vtrim1) / vtrim_fin - 1) * (time gt t0) * (time lt tf)
meas tran err_max max err
let t_vtrim = -1
if err_max lt 2e-4
  let t_vtrim = t0
else
  meas tran t_vtrim when err=2e-4 cross=last
end
let okn = v(bias_ok1) / v(dvdd)
let t_ok = -1
meas tran t_ok when okn=0.5 rise=last
if t_core lt 0 or t_cells lt 0 or t_iref lt 0 or t_ioff lt 0 or t_vcm lt 0 or t_vcmc lt 0 or t_vtrim lt 0 or t_ok lt 0
  echo "startup: a measurement of instance 1 found no point"
  let failed = 1
end
let t_lines = t_cells
if t_iref gt t_lines
  let t_lines = t_iref
end
if t_ioff gt t_lines
  let t_lines = t_ioff
end
if t_vcm gt t_lines
  let t_lines = t_vcm
end
if t_vcmc gt t_lines
  let t_lines = t_vcmc
end
if t_vtrim gt t_lines
  let t_lines = t_vtrim
end
if t_lines ge tf - 10e-9
  echo "startup: a line of instance 1 had not settled when fast fell"
  let failed = 1
end
* The first trim follows 2.28 us after bias_ok (synchroniser and PRESET).
if t_lines gt t_ok + 2.28e-6
  echo "startup: a line of instance 1 had not settled by the first trim"
  let failed = 1
end
if t_core2 lt 0 or t_ok lt t_core2
  echo "startup: bias_ok of instance 1 rose before the core settled to 0.02%"
  let failed = 1
end
let start_us1 = (t_core - t0) * 1e6
let ok_us1 = (t_ok - t0) * 1e6
let lines_us1 = (t_lines - t0) * 1e6
print start_us1 lines_us1 ok_us1 t_cells t_iref t_ioff t_vcm t_vcmc t_vtrim

* SETTLING, INSTANCE 2
* bias_ok may rise before the ramp ends, once AVDD passes the supply detector, so only the
* enable case holds it against the lines
* last exit from the band after t0; the lines only until fast falls at tf
let t0 = 10e-6
let tf = t0 + 6e-6
meas tran core_fin avg core2 from=19u to=20u
let err = abs(core2 / core_fin - 1) * (time gt t0)
meas tran err_max max err
let t_core = -1
if err_max lt 0.01
  let t_core = t0
else
  meas tran t_core when err=0.01 cross=last
end
meas tran cells_fin avg i(vs2) from=19u to=20u
let err = abs(i(vs2) / cells_fin - 1) * (time gt t0) * (time lt tf)
meas tran err_max max err
let t_cells = -1
if err_max lt 2e-4
  let t_cells = t0
else
  meas tran t_cells when err=2e-4 cross=last
end
meas tran iref_fin avg i(vcal2) from=19u to=20u
let err = abs(i(vcal2) / iref_fin - 1) * (time gt t0) * (time lt tf)
meas tran err_max max err
let t_iref = -1
if err_max lt 2e-4
  let t_iref = t0
else
  meas tran t_iref when err=2e-4 cross=last
end
meas tran ioff_fin avg i(vsum2) from=19u to=20u
let err = abs(i(vsum2) / ioff_fin - 1) * (time gt t0) * (time lt tf)
meas tran err_max max err
let t_ioff = -1
if err_max lt 2e-4
  let t_ioff = t0
else
  meas tran t_ioff when err=2e-4 cross=last
end
meas tran vcm_fin avg v(vcm2) from=19u to=20u
let err = abs(v(vcm2) / vcm_fin - 1) * (time gt t0) * (time lt tf)
meas tran err_max max err
let t_vcm = -1
if err_max lt 2e-4
  let t_vcm = t0
else
  meas tran t_vcm when err=2e-4 cross=last
end
meas tran vcmc_fin avg v(vcmc2) from=19u to=20u
let err = abs(v(vcmc2) / vcmc_fin - 1) * (time gt t0) * (time lt tf)
meas tran err_max max err
let t_vcmc = -1
if err_max lt 2e-4
  let t_vcmc = t0
else
  meas tran t_vcmc when err=2e-4 cross=last
end
meas tran vtrim_fin avg v(vtrim2) from=19u to=20u
let err = abs(v(vtrim2) / vtrim_fin - 1) * (time gt t0) * (time lt tf)
meas tran err_max max err
let t_vtrim = -1
if err_max lt 2e-4
  let t_vtrim = t0
else
  meas tran t_vtrim when err=2e-4 cross=last
end
let okn = v(bias_ok2) / v(dvdd)
let t_ok = -1
meas tran t_ok when okn=0.5 rise=last
if t_core lt 0 or t_cells lt 0 or t_iref lt 0 or t_ioff lt 0 or t_vcm lt 0 or t_vcmc lt 0 or t_vtrim lt 0 or t_ok lt 0
  echo "startup: a measurement of instance 2 found no point"
  let failed = 1
end
let t_lines = t_cells
if t_iref gt t_lines
  let t_lines = t_iref
end
if t_ioff gt t_lines
  let t_lines = t_ioff
end
if t_vcm gt t_lines
  let t_lines = t_vcm
end
if t_vcmc gt t_lines
  let t_lines = t_vcmc
end
if t_vtrim gt t_lines
  let t_lines = t_vtrim
end
if t_lines ge tf - 10e-9
  echo "startup: a line of instance 2 had not settled when fast fell"
  let failed = 1
end
let start_us2 = (t_core - t0) * 1e6
let ok_us2 = (t_ok - t0) * 1e6
let lines_us2 = (t_lines - t0) * 1e6
print start_us2 lines_us2 ok_us2 t_cells t_iref t_ioff t_vcm t_vcmc t_vtrim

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
meas tran vbp_end avg v(vbp1) from=19u to=20u
meas tran vbc_end avg v(vbc1) from=19u to=20u
meas tran vtrim_end avg v(vtrim1) from=19u to=20u
meas tran vdivg_end avg v(vdivg1) from=19u to=20u
meas tran div_end avg v(div1) from=19u to=20u
meas tran vcm_end avg v(vcm1) from=19u to=20u
meas tran vcmc_end avg v(vcmc1) from=19u to=20u
meas tran iref_end avg i(vcal1) from=19u to=20u
meas tran ioff_end avg i(vsum1) from=19u to=20u
meas tran cell_end avg i(vdivout1) from=19u to=20u
meas tran cells_end avg i(vs1) from=19u to=20u
meas tran avdd_end avg i(vavdd1) from=19u to=20u
meas tran ibota_end avg i(vibota1) from=19u to=20u
meas tran ibiv_end avg i(vibiv1) from=19u to=20u

if failed eq 0
  let t_start_us = start_us1
  if start_us2 gt t_start_us
    let t_start_us = start_us2
  end
  let t_bias_ok_us = ok_us1
  let t_bias_ok_ramp_us = ok_us2
  let t_lines_us = lines_us1
  if lines_us2 gt t_lines_us
    let t_lines_us = lines_us2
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
  print t_start_us t_bias_ok_us t_lines_us t_bias_ok_ramp_us
  print vbp_end vbc_end vtrim_end vdivg_end div_end vcm_end vcmc_end
  print iref_ua ioff_ua cell_ua ib_ota_ua ib_iv_ua bias_ua
  print ped_vbp_uv ped_iref_uv ped_ioff_uv
end
.endc
.end
