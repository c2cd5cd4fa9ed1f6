pm_cal: calibration loop gain by a Tian probe between the OTA output and CALG, in the converter built from its blocks

* SUPPLIES AND LOAD
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
vret ret 0 1.5
rload OUT ret 10k
cload OUT ret 50p

* LOGIC LEVELS
* One source per group of inputs that a mode changes, each input through its own 2 kOhm.
vhigh high 0 {dvdd}
vlow low 0 0
vwide widesrc 0 0
vslot slot 0 0        $ cell 0 in CAL, the spare in its role
vpreset presetsrc 0 0 $ the PRESET state

* BIAS AND OTA CONTROLS
rpd high pd_n 2k
rfast low fast 2k
rpreset presetsrc preset 2k
rwide widesrc wide 2k

* CELL CONTROLS
* Code 2047 puts eight M roles on S. The feeder stays on DIV in every state but OFF.
ron0 presetsrc on0 2k
ron1 high on1 2k
ron2 high on2 2k
ron3 high on3 2k
ron4 high on4 2k
ron5 high on5 2k
ron6 high on6 2k
ron7 high on7 2k
ron8 low on8 2k
ron9 low on9 2k
ron10 low on10 2k
ron11 low on11 2k
ron12 low on12 2k
ron13 low on13 2k
ron14 low on14 2k
ron15 low on15 2k
ron16 slot on16 2k
rcal0 slot cal0 2k
rcal1 low cal1 2k
rcal2 low cal2 2k
rcal3 low cal3 2k
rcal4 low cal4 2k
rcal5 low cal5 2k
rcal6 low cal6 2k
rcal7 low cal7 2k
rcal8 low cal8 2k
rcal9 low cal9 2k
rcal10 low cal10 2k
rcal11 low cal11 2k
rcal12 low cal12 2k
rcal13 low cal13 2k
rcal14 low cal14 2k
rcal15 low cal15 2k
rcal16 presetsrc cal16 2k
rdiv15 high div15 2k
rdiv16 low div16 2k
rtrk0 high trk0 2k
rtrk1 presetsrc trk1 2k
rtrk2 presetsrc trk2 2k
rtrk3 presetsrc trk3 2k
rtrk4 presetsrc trk4 2k
rtrk5 presetsrc trk5 2k
rtrk6 presetsrc trk6 2k
rtrk7 presetsrc trk7 2k
rtrk8 presetsrc trk8 2k
rtrk9 presetsrc trk9 2k
rtrk10 presetsrc trk10 2k
rtrk11 presetsrc trk11 2k
rtrk12 presetsrc trk12 2k
rtrk13 presetsrc trk13 2k
rtrk14 presetsrc trk14 2k
rtrk15 presetsrc trk15 2k
rtrk16 presetsrc trk16 2k

* DIVIDER CONTROLS
rd0 low d0 2k
rd1 low d1 2k
rd2 low d2 2k
rd3 low d3 2k
rd4 low d4 2k
rd5 low d5 2k
rd6 low d6 2k
rd7 low d7 2k

* HELD GATES
* Outside the PRESET state the held gates of cells 1 to 16 have no DC path. 1 MOhm to VTRIM0
* stands in for the charge of their last refresh, so their cells run at the nominal current. It
* is low because the operating point comes from a transient (below), in which a held gate must
* settle within a few us. The loop never passes these nodes, but in the PRESET state the hold
* switches close and the keepers would load the follower, so they are opened there.
rkeep1 xarray.xcell1.held VTRIM0 1meg
rkeep2 xarray.xcell2.held VTRIM0 1meg
rkeep3 xarray.xcell3.held VTRIM0 1meg
rkeep4 xarray.xcell4.held VTRIM0 1meg
rkeep5 xarray.xcell5.held VTRIM0 1meg
rkeep6 xarray.xcell6.held VTRIM0 1meg
rkeep7 xarray.xcell7.held VTRIM0 1meg
rkeep8 xarray.xcell8.held VTRIM0 1meg
rkeep9 xarray.xcell9.held VTRIM0 1meg
rkeep10 xarray.xcell10.held VTRIM0 1meg
rkeep11 xarray.xcell11.held VTRIM0 1meg
rkeep12 xarray.xcell12.held VTRIM0 1meg
rkeep13 xarray.xcell13.held VTRIM0 1meg
rkeep14 xarray.xcell14.held VTRIM0 1meg
rkeep15 xarray.xcell15.held VTRIM0 1meg
rkeep16 xarray.xcell16.held VTRIM0 1meg

* CONVERTER
xbias AVDD DVDD 0 pd_n fast bias_ok VBP VBC VCM VCMC VTRIM0 VDIVG CAL S IB_OTA IB_IV caldac_bias
cbias_ok bias_ok 0 5f  $ sequencer input
xarray AVDD DVDD 0 VBP VBC CALG S CAL DIV
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 cal16
+ div15 div16
+ trk0 trk1 trk2 trk3 trk4 trk5 trk6 trk7 trk8 trk9 trk10 trk11 trk12 trk13 trk14 trk15 trk16
+ caldac_array
xdiv AVDD DVDD 0 VDIVG DIV S d0 d1 d2 d3 d4 d5 d6 d7 caldac_div
xota AVDD DVDD 0 pd_n preset wide IB_OTA CAL VCMC VTRIM0 DRIVE CALG caldac_calota_core
xiv AVDD DVDD 0 pd_n IB_IV VCM S OUT caldac_iv

* BLOCK REFERENCE
* signoff finds a block by the name of its instance, which the core does not carry. This line
* names caldac_calota for it, and ngspice skips it.
.if (0)
xblock AVDD DVDD 0 pd_n preset wide IB_OTA CAL VCMC VTRIM0 CALG caldac_calota
.endif

* OPTIONS
* Nodes between open switches, such as the OTA's rotation Miller capacitor in the burst mode, have
* no DC path. 1 TOhm from every node to ground defines them.
.options rshunt=1e12

* TIAN PROBE
vprobe CALG DRIVE dc 0 ac 0
iprobe 0 CALG dc 0 ac 0

.control
* Newton and source stepping fail with the calibration loop closed, and the default transient
* operating point starts from a step and leaves the bias core in its false state near 40% of
* I_B. A 5 us supply ramp reaches the true state, as the start-up does.
optran 0 0 1 50n 20u 5u

let dvdd_v = @vhigh[dc]
let pm_worst = 360
let found = 1
foreach mode burst rotate preset
  let wide = dvdd_v
  let slot = dvdd_v
  let preset = 0
  strcmp rotate $mode rotate
  strcmp preset $mode preset
  if $rotate = 0
    let wide = 0
  end
  if $preset = 0
    let slot = 0
    let preset = dvdd_v
  end
  alter @vwide[dc] = $&wide
  alter @vslot[dc] = $&slot
  alter @vpreset[dc] = $&preset
  let keeper = 1e6
  if $preset = 0
    let keeper = 1e15
  end
  foreach cell 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    alter @rkeep{$cell}[resistance] = $&keeper
  end

  * voltage injection
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 20 10 1g
  let tv = -v(drive)/v(calg)
  set vplot = $curplot

  * operating point check
  * The unit mirror of the VCM leg carries I_B, 2.5 uA in the true state and about 1 uA in the
  * false one.
  let unit = @n.xbias.xvcmp.nsg13_hv_pmos[ids]
  if abs(unit - 2.5e-6) > 0.5e-6
    echo bias core off its operating point in $mode mode
    let found = 0
  end

  * current injection
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 10 1g
  let ip = i(vprobe)
  let ti = ip/(1-ip)
  let tv = {$vplot}.tv
  let t = (tv*ti-1)/(tv+ti+2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)

  * A failed meas keeps its old value and prints nothing, so each result starts from a mark
  * that no loop gives.
  let fc_{$mode}_hz = -1
  meas ac fc_{$mode}_hz when tdb=0
  let fc = fc_{$mode}_hz
  if fc > 0
    let margin = 180 + tph
    let pm_{$mode}_deg = -1e9
    meas ac pm_{$mode}_deg find margin at=$&fc
    let pm = pm_{$mode}_deg
    if pm > -1e8
      if pm < pm_worst
        let pm_worst = pm
      end
    else
      let found = 0
    end
  else
    let found = 0
  end
  meas ac loop_gain_{$mode}_db find tdb at=10
end
if found
  echo pm_deg = $&pm_worst
end
.endc
.end
