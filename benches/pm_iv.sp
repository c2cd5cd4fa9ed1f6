pm_iv: I-V converter loop gain by a Tian probe between FB and INM

* SUPPLIES
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
vpd pdsrc 0 {dvdd}
rpd pdsrc pd_n 2k

* ONE LOOP, OPENED AT INM
* Each case is built twice, for the voltage and the current injection, so that
* both probe runs come from one AC analysis.
.subckt ivloop AVDD DVDD pd_n cells=100u vac=0 iac=0
ibias IB_IV 0 5u
vvcm VCM 0 1.5
ioff S 0 100u
icells AVDD S {cells}
cs S 0 3p  $ estimated array output capacitance and wiring
xdut AVDD DVDD 0 pd_n IB_IV VCM INM S OUT caldac_iv_core
vprobe INM S dc 0 ac {vac}
iprobe 0 INM dc 0 ac {iac}
rl OUT lret 10k
cl OUT lret 50p
vret lret 0 1.5
.ends ivloop

* CLOSED LOOP, AS WIRED IN THE CONVERTER, AT MID-SCALE
.subckt ivclosed AVDD DVDD pd_n
ibias IB_IV 0 5u
vvcm VCM 0 1.5
ioff S 0 100u
icells AVDD S 100u
cs S 0 3p  $ estimated array output capacitance and wiring
xdut AVDD DVDD 0 pd_n IB_IV VCM S OUT caldac_iv
rl OUT lret 10k
cl OUT lret 50p
vret lret 0 1.5
.ends ivclosed
xclosed AVDD DVDD pd_n ivclosed

* CASES: OUT AT 2.52 V, 1.50 V AND 0.48 V
xhighv AVDD DVDD pd_n ivloop cells=0 vac=1
xhighi AVDD DVDD pd_n ivloop cells=0 iac=1
xmidv AVDD DVDD pd_n ivloop cells=100u vac=1
xmidi AVDD DVDD pd_n ivloop cells=100u iac=1
xlowv AVDD DVDD pd_n ivloop cells=200u vac=1
xlowi AVDD DVDD pd_n ivloop cells=200u iac=1

.control
op
let out_high = v(xhighv.out)
let out_low = v(xlowv.out)
echo out_high_v = $&out_high
echo out_low_v = $&out_low
let out_closed = v(xclosed.out)
echo out_closed_v = $&out_closed
ac dec 40 10 1g
let pm_worst = 180
foreach case high mid low
  let tv = -v(x{$case}v.s)/v(x{$case}v.inm)
  let ip = i(v.x{$case}i.vprobe)
  let ti = ip/(1-ip)
  let t = (tv*ti-1)/(tv+ti+2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc when tdb=0
  meas ac phc find tph at=fc
  meas ac gdc find tdb at=10
  let pm = 180 + phc
  echo pm_{$case}_deg = $&pm
  echo fc_{$case}_hz = $&fc
  echo loop_gain_{$case}_db = $&gdc
  if pm < pm_worst
    let pm_worst = pm
  end
end
echo pm_deg = $&pm_worst
.endc
.end
