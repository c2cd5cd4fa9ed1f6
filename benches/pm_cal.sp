pm_cal: calibration loop gain by a Tian probe between the OTA output and CALG

* SUPPLIES
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}

* BIAS AND ARRAY STAND-INS
* Bench sources and replicas of the fixed cell sizes, until the real bias and array are wired in.
.subckt standins AVDD VCMC S vbp vbc vtrim0 IB_OTA
ibota IB_OTA 0 5u
vvcmc VCMC 0 1.5
vvs S 0 1.5
imain vbp 0 11.25u
xmainrep vbp vbp AVDD AVDD sg13_hv_pmos w=16u l=4u
vcascsrc cascsrc 0 {vdd-0.5}
icasc vbc 0 12.5u
xcascrep vbc vbc cascsrc AVDD sg13_hv_pmos w=8u l=1u
itrim vtrim0 0 1.25u
xtrimrep vtrim0 vtrim0 AVDD AVDD sg13_hv_pmos w=0.6u l=6u
.ends standins

* One cell in CAL with its hold switch closed, IREF, and the other 16 hold nodes, which are
* closed in preset only (one device for all 16).
.subckt cellpath AVDD CALG CAL S vbp vbc extra=0
xmain mid vbp AVDD AVDD sg13_hv_pmos w=16u l=4u
xtrim mid held AVDD AVDD sg13_hv_pmos w=0.6u l=6u
xcasc drain vbc mid AVDD sg13_hv_pmos w=8u l=1u
xswc CAL 0 drain AVDD sg13_hv_pmos w=4u l=0.45u
xsws S AVDD drain AVDD sg13_hv_pmos w=4u l=0.45u
xhold held 0 CALG AVDD sg13_hv_pmos w=4u l=0.45u
xdummy held AVDD held AVDD sg13_hv_pmos w=2u l=0.45u
xchold held AVDD cap_cmim w=25.8u l=25.8u
iref CAL 0 12.5u
ccal CAL 0 2p  $ estimate: IREF drain, 16 open CAL switches and wiring
ccalg CALG 0 0.2p  $ estimate: 16 open hold switches and wiring
vholdrest gaterest 0 {vdd*(1-extra)}
xholdrest heldrest gaterest CALG AVDD sg13_hv_pmos w=64u l=0.45u
xcholdrest heldrest AVDD cap_cmim w=103.3u l=103.3u
.ends cellpath

* CONTROLS, AS A STANDARD CELL DRIVES THEM
.subckt controls DVDD pd_n preset wide pre=0 wide=0
vpd pdsrc 0 {dvdd}
rpd pdsrc pd_n 2k
vpre presrc 0 {pre*dvdd}
rpre presrc preset 2k
vwide widesrc 0 {wide*dvdd}
rwide widesrc wide 2k
.ends controls

* CALIBRATION LOOP, OPENED BETWEEN CALG OF THE OTA AND THE CELL
* Each case is built twice, for the voltage and the current injection, so that both probe runs
* come from one AC analysis.
.subckt calloop AVDD DVDD wide=0 vac=0 iac=0
xstandins AVDD VCMC S vbp vbc vtrim0 IB_OTA standins
xcontrols DVDD pd_n preset wide controls pre=0 wide={wide}
xdut AVDD DVDD 0 pd_n preset wide IB_OTA CAL VCMC vtrim0 DRIVE caldac_calota
vprobe CALG DRIVE dc 0 ac {vac}
iprobe 0 CALG dc 0 ac {iac}
xcell AVDD CALG CAL S vbp vbc cellpath extra=0
.ends calloop

* PRESET FOLLOWER, OPENED BETWEEN DRIVE AND SENSE OF THE OTA CORE
.subckt presetloop AVDD DVDD vac=0 iac=0
xstandins AVDD VCMC S vbp vbc vtrim0 IB_OTA standins
xcontrols DVDD pd_n preset wide controls pre=1 wide=1
xdut AVDD DVDD 0 pd_n preset wide IB_OTA CAL VCMC vtrim0 DRIVE CALG caldac_calota_core
vprobe CALG DRIVE dc 0 ac {vac}
iprobe 0 CALG dc 0 ac {iac}
xcell AVDD CALG CAL S vbp vbc cellpath extra=1
.ends presetloop

* MODES
xburstv AVDD DVDD calloop wide=1 vac=1
xbursti AVDD DVDD calloop wide=1 iac=1
xrotatev AVDD DVDD calloop wide=0 vac=1
xrotatei AVDD DVDD calloop wide=0 iac=1
xpresetv AVDD DVDD presetloop vac=1
xpreseti AVDD DVDD presetloop iac=1

.control
op
let calg_burst = v(xburstv.calg)
let cal_burst = v(xburstv.cal)
let calg_preset = v(xpresetv.calg)
let vtrim_preset = v(xpresetv.vtrim0)
echo calg_burst_v = $&calg_burst
echo cal_burst_v = $&cal_burst
echo calg_preset_v = $&calg_preset
echo vtrim0_v = $&vtrim_preset
ac dec 40 10 1g
let pm_worst = 180
foreach mode burst rotate preset
  let tv = -v(x{$mode}v.drive)/v(x{$mode}v.calg)
  let ip = i(v.x{$mode}i.vprobe)
  let ti = ip/(1-ip)
  let t = (tv*ti-1)/(tv+ti+2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc when tdb=0
  meas ac phc find tph at=fc
  meas ac gdc find tdb at=10
  let pm = 180 + phc
  echo pm_{$mode}_deg = $&pm
  echo fc_{$mode}_hz = $&fc
  echo loop_gain_{$mode}_db = $&gdc
  if pm < pm_worst
    let pm_worst = pm
  end
end
echo pm_deg = $&pm_worst
.endc
.end
