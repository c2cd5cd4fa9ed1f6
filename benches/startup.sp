caldac_bias start-up from enable and from a supply ramp

* Instance 1 is enabled at tenable with AVDD steady. Instance 2 has pd_n high while AVDD ramps
* from 0 to vdd in tramp. As the sequencer does at the end of PRESET, fast falls 14 clocks
* (2.28 us) after the bench's own bias_ok, which a first short run finds for instance 1, and
* tfast2 after the end of the ramp for instance 2.
.param tenable=1u tramp=10u tok1=2.5u tfast2=3.5u

* SUPPLIES
vavdd1 avdd1 0 {vdd}
vavdd2 avdd2 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vdvdd dvdd 0 {dvdd}

* CONTROLS
* through 2 kOhm with 0.2 ns edges, as a standard cell drives them; the DC values set the
* operating points, enabled with fast low
vpd1 pd1_drive 0 dc {dvdd} pwl(0 0 {tenable} 0 {tenable+0.2n} {dvdd})
rpd1 pd1_drive pd_n1 2k
vfast1 fast1_drive 0 dc 0 pwl(0 0 {tenable} 0 {tenable+0.2n} {dvdd} {tenable+tok1+2.28u} {dvdd} {tenable+tok1+2.28u+0.2n} 0)
rfast1 fast1_drive fast1 2k
vpd2 pd2_drive 0 {dvdd}
rpd2 pd2_drive pd_n2 2k
vfast2 fast2_drive 0 dc 0 pwl(0 {dvdd} {tramp+tfast2} {dvdd} {tramp+tfast2+0.2n} 0)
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

* preset input and one hold cap on VTRIM0
xhold1 vtrim1 avdd1 cap_cmim w=25.8u l=25.8u
xpreset1 0 vtrim1 0 avdd1 sg13_hv_pmos w=4u l=1u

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

* preset input and one hold cap on VTRIM0
xhold2 vtrim2 avdd2 cap_cmim w=25.8u l=25.8u
xpreset2 0 vtrim2 0 avdd2 sg13_hv_pmos w=4u l=1u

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

* ENABLED STATE FOR THE DC POINT
* The level shifters are latches, and without a start near the enabled core the DC point fails
* at ss_cold and ff_hot and ends in a dead core.
.nodeset v(xdut1.on_h)={vdd} v(xdut1.off_h)=0 v(xdut1.fast_h)=0 v(xdut1.fast_n)={vdd}
.nodeset v(xdut1.ok_delay)={vdd} v(xdut1.okb_h)=0 v(xdut1.ok_h)={vdd} v(xdut1.ok_late)=0
.nodeset v(xdut2.on_h)={vdd} v(xdut2.off_h)=0 v(xdut2.fast_h)=0 v(xdut2.fast_n)={vdd}
.nodeset v(xdut2.ok_delay)={vdd} v(xdut2.okb_h)=0 v(xdut2.ok_h)={vdd} v(xdut2.ok_late)=0
.nodeset v(xdut1.core_a)=0.70 v(xdut1.core_b)=0.70 v(xdut1.core_e)=0.64 v(xdut1.amp_out)=0.78
.nodeset v(xdut1.ngate)=0.90 v(xdut1.pgate)={vdd-1.05} v(xdut1.sense)={vdd}
.nodeset v(xdut2.core_a)=0.70 v(xdut2.core_b)=0.70 v(xdut2.core_e)=0.64 v(xdut2.amp_out)=0.78
.nodeset v(xdut2.ngate)=0.90 v(xdut2.pgate)={vdd-1.05} v(xdut2.sense)={vdd}

* LINE PROBES
* AC only. One ampere into each quiet line of instance 1 gives the line's admittance, and with
* it the filter corner, and the sinks' and cells' transconductance from the line.
iacvbp 0 vbp1 dc 0 ac 1
iacvcm 0 vcm1 dc 0 ac 1
iaciref 0 xdut1.iref_gate dc 0 ac 1
iacioff 0 xdut1.ioff_gate dc 0 ac 1

.options method=gear reltol=1e-4

.control
save v(dvdd) v(bias_ok1) v(bias_ok2) v(fast1) v(fast2) vavdd1#branch vavdd2#branch vibota1#branch vibiv1#branch
+ v(xdut1.core_b) v(xdut1.core_e) v(xdut2.core_b) v(xdut2.core_e)
+ v(vbp1) v(vbc1) v(vtrim1) v(vtrim2) v(vdivg1) v(vdivg2) v(div1) v(div2)
+ v(vcm1) v(vcm2) v(vcmc1) v(vcmc2) vs1#branch vs2#branch vdivout1#branch vdivout2#branch
+ vcal1#branch vcal2#branch vsum1#branch vsum2#branch
+ v(xdut1.iref_gate) v(xdut1.ioff_gate)
+ v(xdut1.vbp_core) v(xdut1.vcm_line) v(xdut1.iref_core) v(xdut1.ioff_core)

* BIAS_OK OF INSTANCE 1
tran 2n 4.5u 0 10n uic
let okn = v(bias_ok1) / v(dvdd)
meas tran t_ok_first when okn=0.5 rise=last
let tok = t_ok_first - 1e-6
alterparam tok1 = $&tok
reset

* LINES AT DC
* With fast low a line sits at its core node's level less its leakage times the filter's
* resistance. A DC point with fast low cannot show that offset directly: a line that moves
* microvolts on femtoamperes lies far below the solver's tolerances, and the DC point converges
* only with a 10 TOhm shunt on every node, which moves each line by up to 0.8 V. So every figure
* but the capacitance comes from the DC point with fast high, where each line sits at its own
* level. There the dummy is off with its gate at AVDD, as the bypass switch is with fast low, and
* twice its terminal currents stand for the off switch. The series device adds its junction and
* each load its gate current. The resistance is the series device's channel conductance at zero
* V_DS, and an AC run gives the transconductances. An AC run at the DC point with fast low gives
* each line's capacitance, for VBP at a displaced level.
option rshunt=1e13 abstol=1e-16 itl1=500
op
let dc_dead = 0
if v(xdut1.core_b) lt 0.4
  echo "startup: the DC point with fast low ended with a dead core"
  let dc_dead = 1
end
set dc_dead = $&dc_dead
let dc_iref = abs(i(vcal1))
set dc_iref = $&dc_iref
let dv = v(dvdd)
set dvdd_dc = $&dv
ac lin 1 1 1
let q = imag(1 / v(vbp1)) / (2 * pi)
set vbp_c = $&q
let q = imag(1 / v(vcm1)) / (2 * pi)
set vcm_c = $&q
let q = imag(1 / v(xdut1.iref_gate)) / (2 * pi)
set iref_c = $&q
let q = imag(1 / v(xdut1.ioff_gate)) / (2 * pi)
set ioff_c = $&q
alter vfast1 dc = $dvdd_dc
op
if v(xdut1.core_b) lt 0.4
  echo "startup: the DC point with fast high ended with a dead core"
  set dc_dead = 1
end
let q = 2 * (@n.xdut1.xvbpq.xdummy.nsg13_hv_pmos[ide] + @n.xdut1.xvbpq.xdummy.nsg13_hv_pmos[ise])
let q = q + @n.xdut1.xvbpq.xres.nsg13_hv_pmos[ijd]
let q = q + @n.xmain1_0.nsg13_hv_pmos[ige] + @n.xmain1_1.nsg13_hv_pmos[ige] + @n.xmain1_2.nsg13_hv_pmos[ige] + @n.xmain1_3.nsg13_hv_pmos[ige] + @n.xmain1_4.nsg13_hv_pmos[ige] + @n.xmain1_5.nsg13_hv_pmos[ige]
let q = q + @n.xmain1_6.nsg13_hv_pmos[ige] + @n.xmain1_7.nsg13_hv_pmos[ige] + @n.xmain1_8.nsg13_hv_pmos[ige] + @n.xmain1_9.nsg13_hv_pmos[ige] + @n.xmain1_10.nsg13_hv_pmos[ige] + @n.xmain1_11.nsg13_hv_pmos[ige]
let q = q + @n.xmain1_12.nsg13_hv_pmos[ige] + @n.xmain1_13.nsg13_hv_pmos[ige] + @n.xmain1_14.nsg13_hv_pmos[ige] + @n.xmain1_15.nsg13_hv_pmos[ige] + @n.xmain1_16.nsg13_hv_pmos[ige]
set leak_vbp = $&q
let q = 2 * (@n.xdut1.xcmq.xdummy.nsg13_hv_pmos[ide] + @n.xdut1.xcmq.xdummy.nsg13_hv_pmos[ise])
let q = q + @n.xdut1.xcmq.xres.nsg13_hv_pmos[ijd]
let q = q + @n.xvcmload1.nsg13_hv_nmos[ige]
set leak_vcm = $&q
let q = 2 * (@n.xdut1.xirq.xdummy.nsg13_hv_pmos[ide] + @n.xdut1.xirq.xdummy.nsg13_hv_pmos[ise])
let q = q + @n.xdut1.xirq.xres.nsg13_hv_pmos[ijd]
let q = q + @n.xdut1.xism.nsg13_hv_nmos[ige]
set leak_iref = $&q
let q = 2 * (@n.xdut1.xofq.xdummy.nsg13_hv_pmos[ide] + @n.xdut1.xofq.xdummy.nsg13_hv_pmos[ise])
let q = q + @n.xdut1.xofq.xres.nsg13_hv_pmos[ijd]
let q = q + @n.xdut1.xosm.nsg13_hv_nmos[ige]
set leak_ioff = $&q
let q = 1 / @n.xdut1.xvbpq.xres.nsg13_hv_pmos[gds]
set vbp_r = $&q
let q = 1 / @n.xdut1.xcmq.xres.nsg13_hv_pmos[gds]
set vcm_r = $&q
let q = 1 / @n.xdut1.xirq.xres.nsg13_hv_pmos[gds]
set iref_r = $&q
let q = 1 / @n.xdut1.xofq.xres.nsg13_hv_pmos[gds]
set ioff_r = $&q
ac lin 1 1 1
let gm = abs(i(vs1) / v(vbp1))
set gm_cells = $&gm
let gm = abs(i(vcal1) / v(xdut1.iref_gate))
set gm_iref = $&gm
let gm = abs(i(vsum1) / v(xdut1.ioff_gate))
set gm_ioff = $&gm
alter vfast1 dc = 0
option rshunt=1e30 abstol=1e-12 itl1=100

* uic: the ramp starts from a dead circuit
tran 2n 16u 0 10n uic
let failed = 0
let fastn1 = v(fast1) / v(dvdd)
let fastn2 = v(fast2) / v(dvdd)
meas tran tf1 when fastn1=0.5 fall=last
meas tran tf2 when fastn2=0.5 fall=last

* CORE CURRENT
* I_B x R2 from the core nodes; 8.52 is R2 / R1 from the drawn lengths
let core1 = v(xdut1.core_b) + 8.52 * (v(xdut1.core_b) - v(xdut1.core_e))
let core2 = v(xdut2.core_b) + 8.52 * (v(xdut2.core_b) - v(xdut2.core_e))

* SETTLING, INSTANCE 1
* last exit from the band after t0; the lines only until fast falls at tf
let t0 = 1e-6
let tf = tf1
meas tran core_fin avg core1 from=15u to=16u
let err = abs(core1 / core_fin - 1) * (time gt t0)
meas tran err_max max err
let t_core = -1
if err_max lt 0.01
  let t_core = t0
else
  meas tran t_core when err=0.01 cross=last
end
meas tran cells_fin avg i(vs1) from=15u to=16u
let err = abs(i(vs1) / cells_fin - 1) * (time gt t0) * (time lt tf)
meas tran err_max max err
let t_cells = -1
if err_max lt 2e-4
  let t_cells = t0
else
  meas tran t_cells when err=2e-4 cross=last
end
meas tran iref_fin avg i(vcal1) from=15u to=16u
let err = abs(i(vcal1) / iref_fin - 1) * (time gt t0) * (time lt tf)
meas tran err_max max err
let t_iref = -1
if err_max lt 2e-4
  let t_iref = t0
else
  meas tran t_iref when err=2e-4 cross=last
end
meas tran ioff_fin avg i(vsum1) from=15u to=16u
let err = abs(i(vsum1) / ioff_fin - 1) * (time gt t0) * (time lt tf)
meas tran err_max max err
let t_ioff = -1
if err_max lt 2e-4
  let t_ioff = t0
else
  meas tran t_ioff when err=2e-4 cross=last
end
meas tran vcm_fin avg v(vcm1) from=15u to=16u
let err = abs(v(vcm1) / vcm_fin - 1) * (time gt t0) * (time lt tf)
meas tran err_max max err
let t_vcm = -1
if err_max lt 2e-4
  let t_vcm = t0
else
  meas tran t_vcm when err=2e-4 cross=last
end
meas tran vcmc_fin avg v(vcmc1) from=15u to=16u
let err = abs(v(vcmc1) / vcmc_fin - 1) * (time gt t0) * (time lt tf)
meas tran err_max max err
let t_vcmc = -1
if err_max lt 2e-4
  let t_vcmc = t0
else
  meas tran t_vcmc when err=2e-4 cross=last
end
meas tran vtrim_fin avg v(vtrim1) from=15u to=16u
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

* core within 0.02% when bias_ok rises, and its kick when the boost ends; the boost ends a few
* nanoseconds ahead of bias_ok, on the same edge, so the kick is taken apart
let t_ok_edge = t_ok - 20e-9
let err = abs(core1 / core_fin - 1) * (time gt t0) * (time lt t_ok_edge)
meas tran err_max max err
let t_exact = t0
if err_max ge 2e-4
  meas tran t_exact when err=2e-4 cross=last
end
let err = abs(core1 / core_fin - 1) * (time gt t_ok)
meas tran kick_max max err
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
let lines_late = 0
if t_lines ge tf - 10e-9
  echo "startup: a line of instance 1 had not settled when fast fell"
  let lines_late = 1
end
* the lines settle after bias_ok, during PRESET, through their own legs
let core_late = 0
if t_exact ge t_ok_edge
  echo "startup: bias_ok of instance 1 rose before the core was within 0.02%"
  let core_late = 1
end
let start_us1 = (t_core - t0) * 1e6
let exact_us1 = (t_exact - t0) * 1e6
let ok_us1 = (t_ok - t0) * 1e6
let lines_us1 = (t_lines - t0) * 1e6
print start_us1 lines_us1 ok_us1 t_cells t_iref t_ioff t_vcm t_vcmc t_vtrim

* SETTLING, INSTANCE 2
* bias_ok may rise before the ramp ends, once AVDD passes the supply detector, so only the
* enable case holds it against the lines
* last exit from the band after t0; the lines only until fast falls at tf
let t0 = 10e-6
let tf = tf2
meas tran core_fin avg core2 from=15u to=16u
let err = abs(core2 / core_fin - 1) * (time gt t0)
meas tran err_max max err
let t_core = -1
if err_max lt 0.01
  let t_core = t0
else
  meas tran t_core when err=0.01 cross=last
end
meas tran cells_fin avg i(vs2) from=15u to=16u
let err = abs(i(vs2) / cells_fin - 1) * (time gt t0) * (time lt tf)
meas tran err_max max err
let t_cells = -1
if err_max lt 2e-4
  let t_cells = t0
else
  meas tran t_cells when err=2e-4 cross=last
end
meas tran iref_fin avg i(vcal2) from=15u to=16u
let err = abs(i(vcal2) / iref_fin - 1) * (time gt t0) * (time lt tf)
meas tran err_max max err
let t_iref = -1
if err_max lt 2e-4
  let t_iref = t0
else
  meas tran t_iref when err=2e-4 cross=last
end
meas tran ioff_fin avg i(vsum2) from=15u to=16u
let err = abs(i(vsum2) / ioff_fin - 1) * (time gt t0) * (time lt tf)
meas tran err_max max err
let t_ioff = -1
if err_max lt 2e-4
  let t_ioff = t0
else
  meas tran t_ioff when err=2e-4 cross=last
end
meas tran vcm_fin avg v(vcm2) from=15u to=16u
let err = abs(v(vcm2) / vcm_fin - 1) * (time gt t0) * (time lt tf)
meas tran err_max max err
let t_vcm = -1
if err_max lt 2e-4
  let t_vcm = t0
else
  meas tran t_vcm when err=2e-4 cross=last
end
meas tran vcmc_fin avg v(vcmc2) from=15u to=16u
let err = abs(v(vcmc2) / vcmc_fin - 1) * (time gt t0) * (time lt tf)
meas tran err_max max err
let t_vcmc = -1
if err_max lt 2e-4
  let t_vcmc = t0
else
  meas tran t_vcmc when err=2e-4 cross=last
end
meas tran vtrim_fin avg v(vtrim2) from=15u to=16u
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
  let lines_late = 1
end
let start_us2 = (t_core - t0) * 1e6
let ok_us2 = (t_ok - t0) * 1e6
let lines_us2 = (t_lines - t0) * 1e6
print start_us2 lines_us2 ok_us2 t_cells t_iref t_ioff t_vcm t_vcmc t_vtrim

* PEDESTAL
* step on the gate lines 0.5 us after fast falls, past the edge's own glitch, instance 1
let t_pre = tf1 - 0.5e-6
let t_post = tf1 + 0.5e-6
meas tran vbp_before avg v(vbp1) from=$&t_pre to=$&tf1
meas tran vbp_after find v(vbp1) at=$&t_post
let ped_vbp = abs(vbp_after - vbp_before)
meas tran irg_before avg v(xdut1.iref_gate) from=$&t_pre to=$&tf1
meas tran irg_after find v(xdut1.iref_gate) at=$&t_post
let ped_iref = abs(irg_after - irg_before)
meas tran ofg_before avg v(xdut1.ioff_gate) from=$&t_pre to=$&tf1
meas tran ofg_after find v(xdut1.ioff_gate) at=$&t_post
let ped_ioff = abs(ofg_after - ofg_before)

* RELEASE
* Each line just after fast falls against its own DC level, which with fast high is its core
* node's settled level; the leakage figures add what fast low moves over seconds.
let t_rel = tf1 + 0.3e-6
let t_rel_end = t_rel + 0.5e-6
* meas keeps seven digits, so each line is taken against a rough level first
meas tran vbp_lvl avg v(xdut1.vbp_core) from=15u to=16u
meas tran vcm_lvl avg v(xdut1.vcm_line) from=15u to=16u
meas tran iref_lvl avg v(xdut1.iref_core) from=15u to=16u
meas tran ioff_lvl avg v(xdut1.ioff_core) from=15u to=16u
let d = v(vbp1) - vbp_lvl
meas tran vbp_rel avg d from=$&t_rel to=$&t_rel_end
let d = v(vcm1) - vcm_lvl
meas tran vcm_rel avg d from=$&t_rel to=$&t_rel_end
let d = v(xdut1.iref_gate) - iref_lvl
meas tran iref_rel avg d from=$&t_rel to=$&t_rel_end
let d = v(xdut1.ioff_gate) - ioff_lvl
meas tran ioff_rel avg d from=$&t_rel to=$&t_rel_end
let d = v(xdut1.vbp_core) - vbp_lvl
meas tran vbp_dc avg d from=15u to=16u
let d = v(xdut1.vcm_line) - vcm_lvl
meas tran vcm_dc avg d from=15u to=16u
let d = v(xdut1.iref_core) - iref_lvl
meas tran iref_dc avg d from=15u to=16u
let d = v(xdut1.ioff_core) - ioff_lvl
meas tran ioff_dc avg d from=15u to=16u
* LSB at OUT is 48.83 nA x R_f; VBP is the 16 on-cells' change before trimming
let i_lsb = 48.83e-9
let v_lsb = i_lsb * 10.25e3
let vbp_release_lsb = abs(vbp_rel - vbp_dc) * $gm_cells / i_lsb
let vcm_release_lsb = abs(vcm_rel - vcm_dc) / v_lsb
let iref_release_lsb = abs(iref_rel - iref_dc) * $gm_iref / $dc_iref * 2048
let ioff_release_lsb = abs(ioff_rel - ioff_dc) * $gm_ioff / i_lsb
let vbp_leak_lsb = abs($leak_vbp * $vbp_r) * $gm_cells / i_lsb
let vcm_leak_lsb = abs($leak_vcm * $vcm_r) / v_lsb
let iref_leak_lsb = abs($leak_iref * $iref_r) * $gm_iref / $dc_iref * 2048
let ioff_leak_lsb = abs($leak_ioff * $ioff_r) * $gm_ioff / i_lsb
let vbp_r_gohm = $vbp_r / 1e9
let vcm_r_gohm = $vcm_r / 1e9
let iref_r_gohm = $iref_r / 1e9
let ioff_r_gohm = $ioff_r / 1e9
let vbp_fc_hz = 1 / (2 * pi * $vbp_r * $vbp_c)
let vcm_fc_hz = 1 / (2 * pi * $vcm_r * $vcm_c)
let iref_fc_hz = 1 / (2 * pi * $iref_r * $iref_c)
let ioff_fc_hz = 1 / (2 * pi * $ioff_r * $ioff_c)

* END VALUES, INSTANCE 1
meas tran vbp_end avg v(vbp1) from=15u to=16u
meas tran vbc_end avg v(vbc1) from=15u to=16u
meas tran vtrim_end avg v(vtrim1) from=15u to=16u
meas tran vdivg_end avg v(vdivg1) from=15u to=16u
meas tran div_end avg v(div1) from=15u to=16u
meas tran vcm_end avg v(vcm1) from=15u to=16u
meas tran vcmc_end avg v(vcmc1) from=15u to=16u
meas tran iref_end avg i(vcal1) from=15u to=16u
meas tran ioff_end avg i(vsum1) from=15u to=16u
meas tran cell_end avg i(vdivout1) from=15u to=16u
meas tran cells_end avg i(vs1) from=15u to=16u
meas tran avdd_end avg i(vavdd1) from=15u to=16u
meas tran ibota_end avg i(vibota1) from=15u to=16u
meas tran ibiv_end avg i(vibiv1) from=15u to=16u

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
  let t_core_exact_us = exact_us1
  let core_kick_pct = kick_max * 100
  let bias_ok_early = core_late
  let lines_late_at_release = lines_late
  print t_start_us t_bias_ok_us t_lines_us t_bias_ok_ramp_us t_core_exact_us core_kick_pct bias_ok_early lines_late_at_release
  print vbp_release_lsb vcm_release_lsb iref_release_lsb ioff_release_lsb
  print vbp_leak_lsb vcm_leak_lsb iref_leak_lsb ioff_leak_lsb
  print vbp_fc_hz vcm_fc_hz iref_fc_hz ioff_fc_hz
  print vbp_r_gohm vcm_r_gohm iref_r_gohm ioff_r_gohm
  let dc_point_dead = $dc_dead
  print dc_point_dead
  print vbp_end vbc_end vtrim_end vdivg_end div_end vcm_end vcmc_end
  print iref_ua ioff_ua cell_ua ib_ota_ua ib_iv_ua bias_ua
  print ped_vbp_uv ped_iref_uv ped_ioff_uv
end
.endc
.end
