noise: idle output noise at code 2047 with cell 0 in CAL

* SUPPLIES AND LOAD
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
vref ref 0 1.5
rload OUT ref 10k
cload OUT ref 50p
cbias_ok bias_ok 0 5f   ; sequencer input

* CONVERTER
* Wired as caldac_top, except that the array's CAL port reaches CAL through vcalsense, so that
* the deck matches the droop bench.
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

* HELD GATES
* With trk low the held gates have no DC path, so each is tied to CALG. The parked OTA sets them
* near VTRIM0. In DC the tie is 1 GOhm, because at ff_hot the hold switches leak more than a
* 1 TOhm tie can carry, and gmin stepping stalled near 2 pS with one. In AC and noise the tie is
* 1 TOhm without noise (corner 0.16 Hz with 1 pF), so neither CALG's noise nor its own reaches the
* band. The post script adds the noise sampled at the hold.
rtie0 xarray.xcell0.held CALG 1g ac=1t noisy=0
rtie1 xarray.xcell1.held CALG 1g ac=1t noisy=0
rtie2 xarray.xcell2.held CALG 1g ac=1t noisy=0
rtie3 xarray.xcell3.held CALG 1g ac=1t noisy=0
rtie4 xarray.xcell4.held CALG 1g ac=1t noisy=0
rtie5 xarray.xcell5.held CALG 1g ac=1t noisy=0
rtie6 xarray.xcell6.held CALG 1g ac=1t noisy=0
rtie7 xarray.xcell7.held CALG 1g ac=1t noisy=0
rtie8 xarray.xcell8.held CALG 1g ac=1t noisy=0
rtie9 xarray.xcell9.held CALG 1g ac=1t noisy=0
rtie10 xarray.xcell10.held CALG 1g ac=1t noisy=0
rtie11 xarray.xcell11.held CALG 1g ac=1t noisy=0
rtie12 xarray.xcell12.held CALG 1g ac=1t noisy=0
rtie13 xarray.xcell13.held CALG 1g ac=1t noisy=0
rtie14 xarray.xcell14.held CALG 1g ac=1t noisy=0
rtie15 xarray.xcell15.held CALG 1g ac=1t noisy=0
rtie16 xarray.xcell16.held CALG 1g ac=1t noisy=0

* NOISE PROBES
* iprobe_s gives the transimpedance from S to OUT, and iprobe_cal refers the noise across R_cal to
* a current at CAL.
iprobe_s 0 S dc 0 ac 1
iprobe_cal 0 CAL dc 0 ac 1

* LOGIC SOURCES
* Every input is held through 2 kOhm. The roles are those of code 2047 in rotation with cell 0
* in CAL: the spare (16) takes role 0 on S with cells 1 to 7, the feeder (15) is on DIV, cells 8
* to 14 dump and every divider bit is low. fast and wide are low, preset high and every trk low,
* as in the measure phase of a rotation slot.
vhigh high_s 0 {dvdd}
vlow low_s 0 0

rpd_n high_s pd_n 2k
rfast low_s fast 2k
rpreset high_s preset 2k
rwide low_s wide 2k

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

rtrk0 low_s trk0 2k
rtrk1 low_s trk1 2k
rtrk2 low_s trk2 2k
rtrk3 low_s trk3 2k
rtrk4 low_s trk4 2k
rtrk5 low_s trk5 2k
rtrk6 low_s trk6 2k
rtrk7 low_s trk7 2k
rtrk8 low_s trk8 2k
rtrk9 low_s trk9 2k
rtrk10 low_s trk10 2k
rtrk11 low_s trk11 2k
rtrk12 low_s trk12 2k
rtrk13 low_s trk13 2k
rtrk14 low_s trk14 2k
rtrk15 low_s trk15 2k
rtrk16 low_s trk16 2k

rd0 low_s d0 2k
rd1 low_s d1 2k
rd2 low_s d2 2k
rd3 low_s d3 2k
rd4 low_s d4 2k
rd5 low_s d5 2k
rd6 low_s d6 2k
rd7 low_s d7 2k

.options reltol=1e-4 vntol=1u abstol=1p method=gear

* The OTA with its pair active has no DC operating point in this deck (gmin, source stepping and
* the transient operating point all fail), so every run uses the parked state of a measure phase.
.control
* A failed operating point would become a transient one and give the noise of whatever state it
* ends in, so the transient fallback is off.
optran 1 1 1 0 1u 0

* OUTPUT NOISE
* The last argument makes ngspice list every device's share of the total.
noise v(OUT) iprobe_s dec 20 20 20k 1
setplot noise1
wrdata noise_out.txt onoise_spectrum inoise_spectrum
setplot noise2
let out_uvrms = onoise_total * 1e6
echo transistor_uvrms = $&out_uvrms
print all > noise_devices.txt

* VCM NODE
noise v(VCM) iprobe_s dec 20 20 20k
setplot noise3
wrdata noise_vcm.txt onoise_spectrum inoise_spectrum

* CURRENT NOISE AT CAL FROM CELL 0, IREF AND R_CAL
noise v(CAL,VCMC) iprobe_cal dec 20 10 1meg
setplot noise5
wrdata noise_cal.txt onoise_spectrum inoise_spectrum
.endc
.end
