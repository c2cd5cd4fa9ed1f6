* CONTROL LEVEL SHIFTER
.subckt caldac_calota_shift AVDD DVDD VSS in out outb
xinvn inb in VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; minimum inverter on DVDD
xinvp inb in DVDD DVDD sg13_lv_pmos w=1u l=0.13u  ; twice the nMOS width for a balanced edge
xpulla outb in VSS VSS sg13_hv_nmos w=4u l=0.45u  ; wide, because its gate sees only 1.08 V at ss_cold
xpullb out inb VSS VSS sg13_hv_nmos w=4u l=0.45u  ; as xpulla
xlatcha outb out AVDD AVDD sg13_hv_pmos w=0.5u l=1u  ; weak, so the nMOS wins at ss_cold
xlatchb out outb AVDD AVDD sg13_hv_pmos w=0.5u l=1u  ; as xlatcha
.ends caldac_calota_shift

* The second stage drains into DRIVE and the follower senses SENSE. caldac_calota ties both to
* CALG. The stability bench opens the loop between them.
.subckt caldac_calota_core AVDD DVDD VSS pd_n preset wide IB_OTA CAL VCMC VTRIM0 DRIVE SENSE

* CONTROLS
xshpd AVDD DVDD VSS pd_n on off caldac_calota_shift
xshpre AVDD DVDD VSS preset pre pre_n caldac_calota_shift
xshwide AVDD DVDD VSS wide wide_h wide_n caldac_calota_shift

* CALIBRATION RESISTOR
* R_cal = 10 kOhm. Loop gain grows with R_cal (gm_trim x R_cal = 0.027), the CAL pole with 2 pF
* falls as 1/R_cal (about 7 MHz here, against a 1.8 MHz crossover), and its noise current reaching
* every cell falls as 1/sqrt(R_cal) (1.3 pA/rtHz, near the cell's own). The cascoded first stage
* buys back the loop gain that a larger R_cal would have given.
xrcal CAL VCMC VSS rppd w=1u l=38.3u b=0  ; R_cal, carries only the cell error current

* BIAS
xbias IB_OTA IB_OTA AVDD AVDD sg13_hv_pmos w=16u l=8u  ; diode for the 5 uA IB_OTA sink
xbiasoff IB_OTA on AVDD AVDD sg13_hv_pmos w=2u l=0.5u  ; parks the pMOS mirror gate at AVDD in power-down
xnfeed nbias IB_OTA AVDD AVDD sg13_hv_pmos w=16u l=8u  ; 5 uA into the nMOS reference diode
xnbias nbias nbias VSS VSS sg13_hv_nmos w=8u l=8u  ; nMOS reference diode at 5 uA
xnbiasoff nbias off VSS VSS sg13_hv_nmos w=1u l=0.5u  ; parks the nMOS mirror gates at VSS in power-down
xcasfeed vcas IB_OTA AVDD AVDD sg13_hv_pmos w=6.4u l=8u  ; 2 uA into the cascode bias
xcastop vcas vcas casmid VSS sg13_hv_nmos w=2u l=4u  ; two gate-source drops put the cascode gate near 1.9 V
xcasbot casmid casmid VSS VSS sg13_hv_nmos w=2u l=4u  ; as xcastop

* CALIBRATION INPUT PAIR
xtailcal tailcal nbias VSS VSS sg13_hv_nmos w=16u l=8u ng=2  ; 10 uA, twice the reference
xswcal sourcecal pre_n tailcal VSS sg13_hv_nmos w=4u l=0.45u  ; opens the pair in preset
xinpos casp CAL sourcecal VSS sg13_hv_nmos w=10u l=1u  ; + input, weak inversion for gm
xinneg casn VCMC sourcecal VSS sg13_hv_nmos w=10u l=1u  ; - input
xcasp first vcas casp VSS sg13_hv_nmos w=10u l=1u  ; cascode, lifts the first-stage gain by about 20 dB
xcasn mirror vcas casn VSS sg13_hv_nmos w=10u l=1u  ; as xcasp

* FOLLOWER INPUT PAIR
* The follower drives 17 pF through the closed hold switches, so its pair runs at a tenth of the
* current with a long channel to cut gm about twentyfold.
xtailpre tailpre nbias VSS VSS sg13_hv_nmos w=1.6u l=8u  ; 1 uA
xswpre sourcepre pre tailpre VSS sg13_hv_nmos w=4u l=0.45u  ; closes the pair in preset only
xfpos first VTRIM0 sourcepre VSS sg13_hv_nmos w=0.5u l=14u  ; + input, low gm
xfneg mirror SENSE sourcepre VSS sg13_hv_nmos w=0.5u l=14u  ; - input, low gm

* FIRST STAGE LOAD
xloadd mirror mirror AVDD AVDD sg13_hv_pmos w=4u l=1u  ; mirror diode at 5 uA
xload first mirror AVDD AVDD sg13_hv_pmos w=4u l=1u  ; mirror output
xfirstoff first on AVDD AVDD sg13_hv_pmos w=2u l=0.5u  ; second stage off in power-down

* SECOND STAGE
xdrive DRIVE first AVDD AVDD sg13_hv_pmos w=14.4u l=1u  ; 18 uA, 3.6 times the load for no systematic offset
xsink DRIVE nbias VSS VSS sg13_hv_nmos w=28.8u l=8u ng=4  ; 18 uA, keeps the total at 40 uA with the cascode bias
xdriveoff DRIVE on AVDD AVDD sg13_hv_pmos w=1u l=0.45u  ; ties CALG and every hold node, closed in OFF, to AVDD in power-down

* COMPENSATION
xrz DRIVE zero VSS rppd w=1u l=20u b=0  ; 5 kOhm nulling resistor
xcwide zero first cap_cmim w=9.3u l=9.3u  ; burst Miller capacitance
xcnarrow zero narrow cap_cmim w=15.3u l=15.3u  ; added in rotation and preset
xswnarrow narrow wide_h first AVDD sg13_hv_pmos w=4u l=0.45u  ; closed when wide is low
xswfollow narrow pre_n first AVDD sg13_hv_pmos w=4u l=0.45u  ; closed in preset
.ends caldac_calota_core

.subckt caldac_calota AVDD DVDD VSS pd_n preset wide IB_OTA CAL VCMC VTRIM0 CALG
xcore AVDD DVDD VSS pd_n preset wide IB_OTA CAL VCMC VTRIM0 CALG CALG caldac_calota_core
.ends caldac_calota
