* CONTROL LEVEL SHIFTER
.subckt caldac_calota_shift AVDD DVDD VSS in out outb
xinvn inb in VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; minimum inverter on DVDD
xinvp inb in DVDD DVDD sg13_lv_pmos w=1u l=0.13u  ; twice the nMOS width for a balanced edge
xpulla outb in VSS VSS sg13_hv_nmos w=4u l=0.45u  ; wide, because its gate sees only 1.08 V at ss_cold
xpullb out inb VSS VSS sg13_hv_nmos w=4u l=0.45u  ; as xpulla
xlatcha outb out AVDD AVDD sg13_hv_pmos w=0.5u l=1u  ; weak, so the nMOS wins at ss_cold
xlatchb out outb AVDD AVDD sg13_hv_pmos w=0.5u l=1u  ; as xlatcha
.ends caldac_calota_shift

* RISING-EDGE DELAY
* out follows in, late on the rising edge and at once on the falling one.
.subckt caldac_calota_delay AVDD VSS in out dcap=5u
xpull slow in AVDD AVDD sg13_hv_pmos w=1u l=0.45u  ; fast recovery
xsink slow in limit VSS sg13_hv_nmos w=1u l=0.45u  ; switch, the resistor sets the current
xlimit limit VSS VSS rhigh w=0.5u l=74u b=0  ; 200 kOhm
xslow slow VSS cap_cmim w={dcap} l={dcap}  ; sets the delay with xlimit
xoutp out slow AVDD AVDD sg13_hv_pmos w=1u l=0.45u  ; minimum
xoutn out slow VSS VSS sg13_hv_nmos w=0.5u l=0.45u  ; minimum
.ends caldac_calota_delay

* The second stage drains into DRIVE and the follower and PARK sense SENSE. caldac_calota ties
* both to CALG. The stability bench opens the loop between them.
.subckt caldac_calota_core AVDD DVDD VSS pd_n fast preset wide IB_OTA CAL VCMC VTRIM0 DRIVE SENSE

* CONTROLS
xshpd AVDD DVDD VSS pd_n on off caldac_calota_shift
xshfast AVDD DVDD VSS fast fast_h fast_n caldac_calota_shift
xshpre AVDD DVDD VSS preset pre pre_n caldac_calota_shift
xshwide AVDD DVDD VSS wide wide_h wide_n caldac_calota_shift

* PRESET TIMING
* trk falls and preset rises on the same clock edge. PARK samples CALG about 15 ns after the
* cell's hold switch has opened, so the kick of its own switch never reaches a held node, and the
* OTA hands over to the follower about 40 ns later still, so PARK never sees CALG move.
xdelsample AVDD VSS pre sample_pre caldac_calota_delay dcap=7u
xdelswap AVDD VSS sample_pre swap caldac_calota_delay dcap=12u
xswapn swap_n swap VSS VSS sg13_hv_nmos w=0.5u l=0.45u  ; minimum
xswapp swap_n swap AVDD AVDD sg13_hv_pmos w=1u l=0.45u  ; minimum

* START TIMING
* When fast falls the follower changes pairs, which kicks PARK. VTRIM0 keeps PARK for about
* 40 ns more, until the new pair has settled.
xdelrelease AVDD VSS fast_n release caldac_calota_delay dcap=12u
xreleasen release_n release VSS VSS sg13_hv_nmos w=0.5u l=0.45u  ; minimum
xreleasep release_n release AVDD AVDD sg13_hv_pmos w=1u l=0.45u  ; minimum

* PARK
* PARK takes VTRIM0 while fast is high and tracks CALG while both fast and preset are low.
xnorpa nora sample_pre AVDD AVDD sg13_hv_pmos w=1u l=0.45u  ; minimum
xnorpb track fast_h nora AVDD sg13_hv_pmos w=1u l=0.45u  ; minimum
xnorna track sample_pre VSS VSS sg13_hv_nmos w=0.5u l=0.45u  ; minimum
xnornb track fast_h VSS VSS sg13_hv_nmos w=0.5u l=0.45u  ; minimum
xtrackn track_n track VSS VSS sg13_hv_nmos w=0.5u l=0.45u  ; minimum
xtrackp track_n track AVDD AVDD sg13_hv_pmos w=1u l=0.45u  ; minimum
xparkn PARK track SENSE VSS sg13_hv_nmos w=0.5u l=0.45u  ; small, its charge lands on 0.2 pF
xparkp PARK track_n SENSE AVDD sg13_hv_pmos w=0.5u l=0.45u  ; as xparkn, cancels most of it
xpresetn PARK release_n VTRIM0 VSS sg13_hv_nmos w=0.5u l=0.45u  ; minimum
xpresetp PARK release VTRIM0 AVDD sg13_hv_pmos w=0.5u l=0.45u  ; minimum
xpark PARK VSS cap_cmim w=11.5u l=11.5u  ; 0.2 pF, 1 mV for 0.2 fC of switch charge

* CALIBRATION RESISTOR
* 40 kOhm puts 0.64 pA/rtHz on CAL. With about 0.2 pF on CAL its pole is near 20 MHz.
xrcal CAL VCMC VSS rppd w=0.5u l=76.5u b=0  ; R_cal, carries only the cell error current

* BIAS
xbias IB_OTA IB_OTA AVDD AVDD sg13_hv_pmos w=16u l=8u  ; diode for the 5 uA IB_OTA sink
xbiasoff IB_OTA on AVDD AVDD sg13_hv_pmos w=2u l=0.5u  ; parks the pMOS mirror gate at AVDD in power-down
xnfeed vcas IB_OTA AVDD AVDD sg13_hv_pmos w=6.4u l=8u  ; 2 uA into the reference stack
xcasdiode vcas vcas nbias VSS sg13_hv_nmos w=2u l=4u  ; two gate-source drops put the cascode gate near 1.9 V
xnbias nbias nbias VSS VSS sg13_hv_nmos w=4u l=8u  ; nMOS reference diode at 2 uA
xnbiasoff nbias off VSS VSS sg13_hv_nmos w=1u l=0.5u  ; parks the nMOS mirror gates at VSS in power-down

* HANDOVER
* Every pair keeps its current through a slot and only its drains are steered, so the load mirror
* carries 5 uA a side in tracking and in the follower alike. Switching a tail instead moves CALG
* by tens of mV at each handover.

* CALIBRATION INPUT PAIR
* The degeneration (gm x R_deg about 1.5) sets most of the pair's transconductance, so the loop
* crossover follows R_cal over R_deg more than the pair's weak-inversion gm, which falls by 30%
* from -20 C to 85 C.
xtailcal sourcecal nbias VSS VSS sg13_hv_nmos w=20u l=8u ng=4  ; 10 uA, five times the reference
xdegp degp sourcecal VSS rppd w=0.5u l=28.5u b=0  ; R_deg 15 kOhm, the same poly as R_cal
xdegn degn sourcecal VSS rppd w=0.5u l=28.5u b=0  ; as xdegp
xinpos casp CAL degp VSS sg13_hv_nmos w=30u l=1.5u  ; + input, moderate inversion, area for flicker
xinneg casn VCMC degn VSS sg13_hv_nmos w=30u l=1.5u  ; - input
xcasp calpos vcas casp VSS sg13_hv_nmos w=10u l=1u  ; cascode, lifts the first-stage gain by about 20 dB
xcasn calneg vcas casn VSS sg13_hv_nmos w=10u l=1u  ; as xcasp
xstcpos first swap_n calpos VSS sg13_hv_nmos w=2u l=0.45u  ; steering, low drop
xstcneg mirror swap_n calneg VSS sg13_hv_nmos w=2u l=0.45u  ; as xstcpos
xdumpcpos dumppos swap calpos VSS sg13_hv_nmos w=2u l=0.45u  ; as xstcpos
xdumpcneg dumpneg swap calneg VSS sg13_hv_nmos w=2u l=0.45u  ; as xstcpos

* SLOT FOLLOWER
* Between tracking phases only the CALG wire is loaded, so this pair runs at the calibration
* pair's current and settles a disturbance within the measure clock.
xtailslot sourceslot nbias VSS VSS sg13_hv_nmos w=20u l=8u ng=4  ; 10 uA, as the calibration pair
xswslot sourceslotpair fast_n sourceslot VSS sg13_hv_nmos w=4u l=0.45u  ; off in PRESET
xspos slotpos PARK sourceslotpair VSS sg13_hv_nmos w=2u l=4u  ; + input, about 23 uS
xsneg slotneg SENSE sourceslotpair VSS sg13_hv_nmos w=2u l=4u  ; - input
xstspos first swap slotpos VSS sg13_hv_nmos w=2u l=0.45u  ; as xstcpos
xstsneg mirror swap slotneg VSS sg13_hv_nmos w=2u l=0.45u  ; as xstcpos
xdumpspos dumppos swap_n slotpos VSS sg13_hv_nmos w=2u l=0.45u  ; as xstcpos
xdumpsneg dumpneg swap_n slotneg VSS sg13_hv_nmos w=2u l=0.45u  ; as xstcpos

* PRESET FOLLOWER
* In PRESET the follower drives 17 pF through the closed hold switches, so this pair runs at a
* tenth of the current with a long channel to cut its gm. Its drains need no steering, because
* the calibration pair is dumped throughout PRESET.
xtailpre sourcepre nbias VSS VSS sg13_hv_nmos w=2u l=8u  ; 1 uA
xswpre sourcepre_pair fast_h sourcepre VSS sg13_hv_nmos w=1u l=0.45u  ; on in PRESET only
xfpos first PARK sourcepre_pair VSS sg13_hv_nmos w=0.5u l=14u  ; + input, low gm
xfneg mirror SENSE sourcepre_pair VSS sg13_hv_nmos w=0.5u l=14u  ; - input, low gm

* FIRST STAGE LOAD
* The load's noise current reaches CAL through the degenerated pair's small gm, so the mirror is
* degenerated too.
xloadd mirror mirror loadsd AVDD sg13_hv_pmos w=4u l=1u  ; mirror diode at 5 uA
xload first mirror loads AVDD sg13_hv_pmos w=4u l=1u  ; mirror output
xloaddr AVDD loadsd VSS rppd w=0.5u l=172.5u b=0  ; 90 kOhm, 0.45 V at 5 uA
xloadr AVDD loads VSS rppd w=0.5u l=172.5u b=0  ; as xloaddr
xfirstoff first on AVDD AVDD sg13_hv_pmos w=2u l=0.5u  ; second stage off in power-down

* DUMP LOADS
* A dumped pair sinks into replicas of its loads, so its drains stay near first and mirror and
* return to them without a step when tracking starts. Dumped at AVDD, they pulled CALG down by
* several mV, and dumped at the mirror's level alone they pushed it up by 7 mV at ff_hot.
xdumppos dumppos dumppos AVDD AVDD sg13_hv_pmos w=4u l=1u  ; xdrive at 5 uA, so first's level
xdumpneg dumpneg dumpneg dumpnegs AVDD sg13_hv_pmos w=4u l=1u  ; as xloadd
xdumpnegr AVDD dumpnegs VSS rppd w=0.5u l=172.5u b=0  ; as xloaddr

* SECOND STAGE
xdrive DRIVE first AVDD AVDD sg13_hv_pmos w=7.2u l=1u  ; 9 uA, 1.8 times the load, short for gm
xsink DRIVE nbias VSS VSS sg13_hv_nmos w=18u l=8u ng=3  ; 9 uA, keeps the OTA within 40 uA

* COMPENSATION
* The rotation capacitor stays on first through every rotation slot. In the burst it is joined
* only while a follower runs, so it moves after PARK has sampled and again as tracking starts.
xrz DRIVE zero VSS rppd w=1u l=77u b=0  ; 20 kOhm nulling resistor
xcwide zero first cap_cmim w=12.5u l=12.5u  ; burst Miller capacitance
xcnarrow zero narrow cap_cmim w=20u l=20u  ; added in rotation and while the follower runs
xswnarrow narrow wide_h first AVDD sg13_hv_pmos w=4u l=0.45u  ; closed when wide is low
xswfollow narrow follow_n first AVDD sg13_hv_pmos w=4u l=0.45u  ; closed while the follower runs in the burst

* FOLLOWER CAPACITOR GATE
* In the rotation xswnarrow already joins the capacitors, so xswfollow is held open there. Each
* time it opened as tracking started, its channel charge lifted first and pulled CALG down by
* 7 to 15 mV, which a refresh that must move up had to recover.
xfollowpa follow_n swap AVDD AVDD sg13_hv_pmos w=1u l=0.45u  ; minimum
xfollowpb follow_n wide_h AVDD AVDD sg13_hv_pmos w=1u l=0.45u  ; minimum
xfollowna follow_n swap followmid VSS sg13_hv_nmos w=0.5u l=0.45u  ; minimum
xfollownb followmid wide_h VSS VSS sg13_hv_nmos w=0.5u l=0.45u  ; minimum
.ends caldac_calota_core

.subckt caldac_calota AVDD DVDD VSS pd_n fast preset wide IB_OTA CAL VCMC VTRIM0 CALG
xcore AVDD DVDD VSS pd_n fast preset wide IB_OTA CAL VCMC VTRIM0 CALG CALG caldac_calota_core
.ends caldac_calota
