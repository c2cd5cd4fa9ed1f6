droop: cell 0 calibrated in CAL, then held with trk low for 50 us

.param tpreset=3u
.param twide=4u
.param tnarrow=1.5u
.param thold={tpreset+twide+tnarrow}
.param tsettle=1u
.param thold_len=50u
.param twindow=0.2u
.param tstop={thold+tsettle+thold_len+0.1u}

* SUPPLIES AND LOAD
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
vref ref 0 1.5
rload OUT ref 10k
cload OUT ref 50p
cbias_ok bias_ok 0 5f   ; sequencer input

* CONVERTER
* Wired as caldac_top, except that the array's CAL port reaches CAL through vcalsense, which
* reads the current of cell 0's CAL switch. The 16 open CAL switches add only their leakage.
xbias AVDD DVDD 0 pd_n fast bias_ok VBP VBC VCM VCMC VTRIM0 VDIVG CAL S IB_OTA IB_IV caldac_bias
xarray AVDD DVDD 0 VBP VBC CALG S calarray DIV
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 cal16
+ div15 div16
+ trk0 trk1 trk2 trk3 trk4 trk5 trk6 trk7 trk8 trk9 trk10 trk11 trk12 trk13 trk14 trk15 trk16
+ caldac_array
vcalsense calarray CAL dc 0
xdiv AVDD DVDD 0 VDIVG DIV S d0 d1 d2 d3 d4 d5 d6 d7 caldac_div
xota AVDD DVDD 0 pd_n preset wide IB_OTA CAL VCMC VTRIM0 CALG caldac_calota
xiv AVDD DVDD 0 pd_n IB_IV VCM S OUT caldac_iv

* LOGIC SOURCES
* Every input is driven through 2 kOhm with 0.2 ns edges. The roles are those of code 2047 with
* cell 0 in calibration: the spare (16) takes role 0 on S with cells 1 to 7, the feeder (15) is on
* DIV, cells 8 to 14 dump and every divider bit is low.
vhigh high_s 0 {dvdd}
vlow low_s 0 0
vpreset preset_s 0 pwl(0 {dvdd} {tpreset} {dvdd} {tpreset+0.2n} 0 {thold} 0 {thold+0.2n} {dvdd})
vwide wide_s 0 pwl(0 {dvdd} {tpreset+twide} {dvdd} {tpreset+twide+0.2n} 0)
vtrk0 trk0_s 0 pwl(0 {dvdd} {thold} {dvdd} {thold+0.2n} 0)
vtrkrest trkrest_s 0 pwl(0 {dvdd} {tpreset} {dvdd} {tpreset+0.2n} 0)

rpd_n high_s pd_n 2k
rfast high_s fast 2k
rpreset preset_s preset 2k
rwide wide_s wide 2k

rcal0 high_s cal0 2k
ron0 low_s on0 2k
ron1 high_s on1 2k
ron2 high_s on2 2k
ron3 high_s on3 2k
ron4 high_s on4 2k
ron5 high_s on5 2k
ron6 high_s on6 2k
ron7 high_s on7 2k
ron8 low_s on8 2k
ron9 low_s on9 2k
ron10 low_s on10 2k
ron11 low_s on11 2k
ron12 low_s on12 2k
ron13 low_s on13 2k
ron14 low_s on14 2k
ron15 low_s on15 2k
ron16 high_s on16 2k
rcal1 low_s cal1 2k
rcal2 low_s cal2 2k
rcal3 low_s cal3 2k
rcal4 low_s cal4 2k
rcal5 low_s cal5 2k
rcal6 low_s cal6 2k
rcal7 low_s cal7 2k
rcal8 low_s cal8 2k
rcal9 low_s cal9 2k
rcal10 low_s cal10 2k
rcal11 low_s cal11 2k
rcal12 low_s cal12 2k
rcal13 low_s cal13 2k
rcal14 low_s cal14 2k
rcal15 low_s cal15 2k
rcal16 low_s cal16 2k
rdiv15 high_s div15 2k
rdiv16 low_s div16 2k

rtrk0 trk0_s trk0 2k
rtrk1 trkrest_s trk1 2k
rtrk2 trkrest_s trk2 2k
rtrk3 trkrest_s trk3 2k
rtrk4 trkrest_s trk4 2k
rtrk5 trkrest_s trk5 2k
rtrk6 trkrest_s trk6 2k
rtrk7 trkrest_s trk7 2k
rtrk8 trkrest_s trk8 2k
rtrk9 trkrest_s trk9 2k
rtrk10 trkrest_s trk10 2k
rtrk11 trkrest_s trk11 2k
rtrk12 trkrest_s trk12 2k
rtrk13 trkrest_s trk13 2k
rtrk14 trkrest_s trk14 2k
rtrk15 trkrest_s trk15 2k
rtrk16 trkrest_s trk16 2k

rd0 low_s d0 2k
rd1 low_s d1 2k
rd2 low_s d2 2k
rd3 low_s d3 2k
rd4 low_s d4 2k
rd5 low_s d5 2k
rd6 low_s d6 2k
rd7 low_s d7 2k

* No rshunt here, because it would leak from the held node that this bench measures. Every trk
* is high at time 0, so every held node has a DC path to CALG and the operating point is regular.
.options reltol=1e-6 vntol=1n abstol=1f method=gear
.save i(vcalsense) v(xarray.xcell0.held) v(CALG) v(OUT)

.csparam tstop={tstop}
.csparam start_from={thold+tsettle}
.csparam start_to={thold+tsettle+twindow}
.csparam end_from={thold+tsettle+thold_len-twindow}
.csparam end_to={thold+tsettle+thold_len}

.control
tran 10n $&tstop

* CELL CURRENT AFTER THE HOLD AND 50 US LATER
* A measure that fails leaves its sentinel, and then no figure is printed.
let missing = 1e30
let i_start = missing
let i_end = missing
let v_start = missing
let v_end = missing
meas tran i_start avg i(vcalsense) from=$&start_from to=$&start_to
meas tran i_end avg i(vcalsense) from=$&end_from to=$&end_to
meas tran v_start avg v(xarray.xcell0.held) from=$&start_from to=$&start_to
meas tran v_end avg v(xarray.xcell0.held) from=$&end_from to=$&end_to

if i_start < missing
  if i_end < missing
    let unit = 12.5u
    let droop = abs(i_end - i_start) / unit * 100
    let cell_ua = abs(i_start) * 1e6
    echo cell_ua = $&cell_ua
    echo droop_pct = $&droop
  end
end
if v_start < missing
  if v_end < missing
    let drift = (v_end - v_start) * 1e6
    echo held_drift_uv = $&drift
  end
end
.endc
.end
