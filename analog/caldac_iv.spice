* CONTROL LEVEL SHIFTER
.subckt caldac_iv_shift AVDD DVDD VSS in out outb
xinvn inb in VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; minimum inverter on DVDD
xinvp inb in DVDD DVDD sg13_lv_pmos w=1u l=0.13u  ; twice the nMOS width for a balanced edge
xpulla outb in VSS VSS sg13_hv_nmos w=4u l=0.45u  ; wide, because its gate sees only 1.08 V at ss_cold
xpullb out inb VSS VSS sg13_hv_nmos w=4u l=0.45u  ; as xpulla
xlatcha outb out AVDD AVDD sg13_hv_pmos w=0.5u l=1u  ; weak, so the nMOS wins at ss_cold
xlatchb out outb AVDD AVDD sg13_hv_pmos w=0.5u l=1u  ; as xlatcha
.ends caldac_iv_shift

.subckt caldac_iv_core AVDD DVDD VSS pd_n IB_IV VCM INM FB OUT

* POWER-DOWN CONTROL
xshift AVDD DVDD VSS pd_n on off caldac_iv_shift

* BIAS
xbias IB_IV IB_IV AVDD AVDD sg13_hv_pmos w=16u l=8u  ; diode for the 5 uA IB_IV sink, reference for every pMOS mirror, long because the mirrors' flicker reaches the summing node
xbiasoff IB_IV on AVDD AVDD sg13_hv_pmos w=2u l=0.5u  ; parks the pMOS mirror gates at AVDD in power-down
xnfeed nbias IB_IV AVDD AVDD sg13_hv_pmos w=16u l=8u  ; 5 uA into the nMOS reference diode
xnbias nbias nbias VSS VSS sg13_hv_nmos w=8u l=8u  ; nMOS reference diode at 5 uA
xnbiasoff nbias off VSS VSS sg13_hv_nmos w=1u l=0.5u  ; parks the nMOS mirror gates at VSS in power-down

* INPUT STAGE
xtail tail IB_IV AVDD AVDD sg13_hv_pmos w=128u l=8u ng=4  ; 40 uA tail, eight times the diode
xinp mirror INM tail AVDD sg13_hv_pmos w=240u l=3u ng=12  ; 720 um2 for a low flicker corner, weak inversion for gm
xinn gn VCM tail AVDD sg13_hv_pmos w=240u l=3u ng=12  ; as xinp
xmirrord mirror mirror VSS VSS sg13_hv_nmos w=24u l=6u ng=4  ; long, so its flicker referred to the input stays small
xmirror gn mirror VSS VSS sg13_hv_nmos w=24u l=6u ng=4  ; as xmirrord

* CLASS-AB CONTROL
xfloatsrc gp IB_IV AVDD AVDD sg13_hv_pmos w=32u l=8u ng=2  ; 10 uA into the floating pair
xfloatsnk gn nbias VSS VSS sg13_hv_nmos w=16u l=8u ng=2  ; 10 uA out of the floating pair
xfloatp gn pab gp AVDD sg13_hv_pmos w=8u l=1u  ; floating pair, matches xstackp2
xfloatn gp nab gn VSS sg13_hv_nmos w=4u l=1u  ; floating pair, matches xstackn2
xstackpsrc nab IB_IV AVDD AVDD sg13_hv_pmos w=16u l=8u  ; 5 uA into the nMOS translinear stack
xstackn2 nab nab nmid VSS sg13_hv_nmos w=4u l=1u  ; replica of xfloatn
xstackn1 nmid nmid VSS VSS sg13_hv_nmos w=4u l=0.5u  ; output nMOS replica, 1/24 of xoutn
xstackp1 pmid pmid AVDD AVDD sg13_hv_pmos w=12u l=0.5u  ; output pMOS replica, 1/24 of xoutp
xstackp2 pab pab pmid AVDD sg13_hv_pmos w=8u l=1u  ; replica of xfloatp
xstacknsnk pab nbias VSS VSS sg13_hv_nmos w=8u l=8u  ; 5 uA out of the pMOS translinear stack
xpaboff pab on AVDD AVDD sg13_hv_pmos w=1u l=0.5u  ; floating pMOS off in power-down
xnaboff nab off VSS VSS sg13_hv_nmos w=1u l=0.5u  ; floating nMOS off in power-down

* OUTPUT STAGE
xoutp OUT gp AVDD AVDD sg13_hv_pmos w=288u l=0.5u ng=12  ; 120 uA quiescent, 202.5 uA at 0.48 V headroom
xoutn OUT gn VSS VSS sg13_hv_nmos w=96u l=0.5u ng=8  ; 120 uA quiescent, sinks 202.5 uA at 0.48 V
xgpoff gp on AVDD AVDD sg13_hv_pmos w=2u l=0.5u  ; output pMOS off in power-down, so OUT is high impedance
xgnoff gn off VSS VSS sg13_hv_nmos w=2u l=0.5u  ; output nMOS off in power-down

* COMPENSATION
xccn OUT ccn cap_cmim w=54.8u l=54.8u  ; 4.5 pF Miller to the nMOS gate
xrzn ccn gn VSS rppd w=1u l=16u b=0  ; 4 kOhm nulling resistor
xccp OUT ccp cap_cmim w=54.8u l=54.8u  ; 4.5 pF Miller to the pMOS gate
xrzp ccp gp VSS rppd w=1u l=16u b=0  ; as xrzn

* FEEDBACK
xrf OUT FB VSS rppd w=4u l=157u b=0  ; R_f 10.25 kOhm, wide for low flicker and matching
xcf OUT FB cap_cmim w=81.6u l=81.6u  ; C_f 10 pF, sets the closed-loop pole near 1.5 MHz
.ends caldac_iv_core

* The stability bench opens the loop between FB and INM of the core.
.subckt caldac_iv AVDD DVDD VSS pd_n IB_IV VCM S OUT
xcore AVDD DVDD VSS pd_n IB_IV VCM S S OUT caldac_iv_core
.ends caldac_iv
