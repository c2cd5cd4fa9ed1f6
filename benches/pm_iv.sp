pm_iv: I-V converter loop gain by a Tian probe at S, in the converter built from its blocks

* SUPPLIES AND LOAD
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
vret ret 0 1.5
rload OUT ret 10k
cload OUT ret 50p

* LOGIC LEVELS
* One source per group of inputs that a case changes, each input through its own 2 kOhm.
vhigh high 0 {dvdd}
vlow low 0 0
vlower lower 0 0  $ M roles 0 to 7
vupper upper 0 0  $ M roles 8 to 14
vlsb lsb 0 0      $ divider bits

* BIAS AND OTA CONTROLS
rpd high pd_n 2k
rfast low fast 2k
rpreset high preset 2k
rwide high wide 2k

* CELL CONTROLS
* The spare sits in CAL and every trk is high, as in the sequencer's PRESET state, so the OTA
* follower defines CALG and every held gate. The feeder stays on DIV in every state but OFF.
ron0 lower on0 2k
ron1 lower on1 2k
ron2 lower on2 2k
ron3 lower on3 2k
ron4 lower on4 2k
ron5 lower on5 2k
ron6 lower on6 2k
ron7 lower on7 2k
ron8 upper on8 2k
ron9 upper on9 2k
ron10 upper on10 2k
ron11 upper on11 2k
ron12 upper on12 2k
ron13 upper on13 2k
ron14 upper on14 2k
ron15 low on15 2k
ron16 low on16 2k
rcal0 low cal0 2k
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
rcal16 high cal16 2k
rdiv15 high div15 2k
rdiv16 low div16 2k
rtrk0 high trk0 2k
rtrk1 high trk1 2k
rtrk2 high trk2 2k
rtrk3 high trk3 2k
rtrk4 high trk4 2k
rtrk5 high trk5 2k
rtrk6 high trk6 2k
rtrk7 high trk7 2k
rtrk8 high trk8 2k
rtrk9 high trk9 2k
rtrk10 high trk10 2k
rtrk11 high trk11 2k
rtrk12 high trk12 2k
rtrk13 high trk13 2k
rtrk14 high trk14 2k
rtrk15 high trk15 2k
rtrk16 high trk16 2k

* DIVIDER CONTROLS
rd0 lsb d0 2k
rd1 lsb d1 2k
rd2 lsb d2 2k
rd3 lsb d3 2k
rd4 lsb d4 2k
rd5 lsb d5 2k
rd6 lsb d6 2k
rd7 lsb d7 2k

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
xota AVDD DVDD 0 pd_n preset wide IB_OTA CAL VCMC VTRIM0 CALG caldac_calota
xiv AVDD DVDD 0 pd_n IB_IV VCM INM S OUT caldac_iv_core

* BLOCK REFERENCE
* signoff finds a block by the name of its instance, which the core does not carry. This line
* names caldac_iv for it, and ngspice skips it.
.if (0)
xblock AVDD DVDD 0 pd_n IB_IV VCM S OUT caldac_iv
.endif

* TIAN PROBE
vprobe INM S dc 0 ac 0
iprobe 0 INM dc 0 ac 0

.control
* Should Newton fail, the default transient operating point starts from a step and can leave
* the bias core in its false state near 40% of I_B. A 5 us supply ramp reaches the true state,
* as the start-up does.
optran 0 1 1 50n 20u 5u

let dvdd_v = @vhigh[dc]
let pm_worst = 360
let found = 1
foreach code 4095 2047 0
  let lower = 0
  let upper = 0
  if $code < 4095
    let lower = dvdd_v
  end
  if $code = 0
    let upper = dvdd_v
  end
  alter @vlower[dc] = $&lower
  alter @vupper[dc] = $&upper
  alter @vlsb[dc] = $&upper

  * voltage injection
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 10 1g
  let tv = -v(s)/v(inm)
  set vplot = $curplot

  * operating point check
  * The output nMOS has its source on VSS, so its V_DS from the operating point is OUT. OUT must
  * sit within 0.1 V of VCM + (CODE - 2047) x V_LSB.
  * Gmin stepping from the previous code's point found OUT at 0 V at codes 2047 and 0 at tt, so
  * a point off its level is sought once more from the supply ramp alone.
  let out_dc = @n.xiv.xoutn.nsg13_hv_nmos[vds]
  let out_ideal = 1.5 + ($code - 2047)*2.05/4096
  if abs(out_dc - out_ideal) > 0.1
    optran 0 0 0 50n 20u 5u
    ac dec 40 10 1g
    let tv = -v(s)/v(inm)
    set vplot = $curplot
    let out_dc = @n.xiv.xoutn.nsg13_hv_nmos[vds]
    let out_ideal = 1.5 + ($code - 2047)*2.05/4096
    optran 0 1 1 50n 20u 5u
  end
  echo out_{$code}_v = $&out_dc
  if abs(out_dc - out_ideal) > 0.1
    echo OUT off its level at code $code
    let found = 0
  end

  * current injection
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 10 1g
  let ip = i(vprobe)
  let ti = ip/(1-ip)
  let tv = {$vplot}.tv
  let t = (tv*ti-1)/(tv+ti+2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)

  * A failed meas keeps its old value and prints nothing, so each result starts from a mark
  * that no loop gives.
  let fc_{$code}_hz = -1
  meas ac fc_{$code}_hz when tdb=0
  let fc = fc_{$code}_hz
  if fc > 0
    let margin = 180 + tph
    let pm_{$code}_deg = -1e9
    meas ac pm_{$code}_deg find margin at=$&fc
    let pm = pm_{$code}_deg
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
  meas ac loop_gain_{$code}_db find tdb at=10
end
if found
  echo pm_deg = $&pm_worst
end
.endc
.end
