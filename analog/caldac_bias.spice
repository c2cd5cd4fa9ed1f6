* UP SHIFTER
.subckt caldac_bias_up AVDD DVDD VSS in out outb
xinvp inb in DVDD DVDD sg13_lv_pmos w=0.6u l=0.13u   ; complement, DVDD domain
xinvn inb in VSS VSS sg13_lv_nmos w=0.3u l=0.13u     ; complement, DVDD domain
xpulln outb in VSS VSS sg13_hv_nmos w=2u l=0.45u     ; wide, must win at 1.08 V gate drive
xpullc out inb VSS VSS sg13_hv_nmos w=2u l=0.45u     ; wide, must win at 1.08 V gate drive
xlatchb outb out AVDD AVDD sg13_hv_pmos w=0.3u l=1u  ; weak cross-coupled load
xlatch out outb AVDD AVDD sg13_hv_pmos w=0.3u l=1u   ; weak cross-coupled load
.ends caldac_bias_up

* DOWN SHIFTER
.subckt caldac_bias_down DVDD VSS in inb out
xpulln nb in VSS VSS sg13_hv_nmos w=1u l=0.45u       ; hv gate takes the AVDD-level input
xpullc nt inb VSS VSS sg13_hv_nmos w=1u l=0.45u      ; hv gate takes the AVDD-level input
xlatchb nb nt DVDD DVDD sg13_lv_pmos w=0.3u l=0.5u   ; weak cross-coupled load
xlatch nt nb DVDD DVDD sg13_lv_pmos w=0.3u l=0.5u    ; weak cross-coupled load
xbufp out nb DVDD DVDD sg13_lv_pmos w=1u l=0.13u     ; output buffer
xbufn out nb VSS VSS sg13_lv_nmos w=0.5u l=0.13u     ; output buffer
* Sets the latch whenever in is low, so out reads low while AVDD is absent and the two pull-downs
* are off. hv, because its gate swings to AVDD.
xclear nb in DVDD DVDD sg13_hv_pmos w=0.5u l=0.45u   ; minimum, only fights the off pull-down
.ends caldac_bias_down

.subckt caldac_bias AVDD DVDD VSS pd_n fast bias_ok VBP VBC VCM VCMC VTRIM0 VDIVG IREF IOFF IB_OTA IB_IV

* CONTROLS
xshpd AVDD DVDD VSS pd_n on_h off_h caldac_bias_up
xshfast AVDD DVDD VSS fast fast_h fast_n caldac_bias_up

* CORE
* Unit current I_B = 2.5 uA per branch. R2 / R1 sets the PTAT share so that I_B x R is flat
* over temperature.
xpa core_a pgate AVDD AVDD sg13_hv_pmos w=4u l=4u          ; unit mirror, long for output resistance
xpb core_b pgate AVDD AVDD sg13_hv_pmos w=4u l=4u          ; unit mirror
xq1 VSS VSS core_a pnpMPA                                  ; ratio 1
xq2a VSS VSS core_e pnpMPA                                 ; ratio 8, one of eight
xq2b VSS VSS core_e pnpMPA                                 ; ratio 8
xq2c VSS VSS core_e pnpMPA                                 ; ratio 8
xq2d VSS VSS core_e pnpMPA                                 ; ratio 8
xq2e VSS VSS core_e pnpMPA                                 ; ratio 8
xq2f VSS VSS core_e pnpMPA                                 ; ratio 8
xq2g VSS VSS core_e pnpMPA                                 ; ratio 8
xq2h VSS VSS core_e pnpMPA                                 ; ratio 8
xr1 core_b core_e VSS rppd w=0.5u l=109u b=0               ; PTAT resistor
xr2a core_a VSS VSS rppd w=0.5u l=931u b=0                 ; CTAT resistor, same as xr2b
xr2b core_b VSS VSS rppd w=0.5u l=931u b=0                 ; CTAT resistor

* core amplifier, pMOS pair because the inputs sit at one VBE
xamptail amp_tail pgate AVDD AVDD sg13_hv_pmos w=4u l=4u          ; 2.5 uA tail
xampa amp_mirror core_a amp_tail AVDD sg13_hv_pmos w=8u l=2u      ; large for low offset
xampb amp_out core_b amp_tail AVDD sg13_hv_pmos w=8u l=2u         ; large for low offset
xampma amp_mirror amp_mirror VSS VSS sg13_hv_nmos w=2u l=4u       ; load, half of xgain
xampmb amp_out amp_mirror VSS VSS sg13_hv_nmos w=2u l=4u          ; load, half of xgain
xampz amp_out amp_z VSS rppd w=0.5u l=77u b=0                    ; 40 kOhm, zero near the crossover damps the start-up ringing
xampc amp_z VSS cap_cmim w=37u l=37u                              ; 2 pF dominant pole
xgain pgate amp_out VSS VSS sg13_hv_nmos w=4u l=4u                ; twice the load at twice the current, so no offset
xgaind pgate pgate AVDD AVDD sg13_hv_pmos w=4u l=4u               ; unit mirror input

* START-UP
* The kick runs until two detectors agree. sense sees a mirror copy against a resistor, so it is
* low while the core is dead. ptat compares the drop across R1 (46 to 65 mV over the corners)
* with the built-in offset of a 2:1 pMOS pair, so it stays low in the state near 39% of I_B, in
* which the mirrors run but R1 carries almost nothing. The kick lifts the amplifier output, which
* leaves the amplifier in control when it lets go.
xsensep sense pgate AVDD AVDD sg13_hv_pmos w=4u l=4u       ; unit mirror
xsenser sense VSS VSS rhigh w=0.5u l=1100u b=0             ; 3 MOhm, high-ohmic poly for area
xsenseoff sense off_h VSS VSS sg13_hv_nmos w=0.5u l=0.5u   ; clears sense in power-down
xptt ptat_tail pgate AVDD AVDD sg13_hv_pmos w=2u l=4u      ; half mirror, 1.25 uA tail
xpta1 ptat_ref core_b ptat_tail AVDD sg13_hv_pmos w=8u l=1u ; two units on core_b set the offset
xpta2 ptat_ref core_b ptat_tail AVDD sg13_hv_pmos w=8u l=1u ; two units on core_b set the offset
xptb ptat_cmp core_e ptat_tail AVDD sg13_hv_pmos w=8u l=1u ; one unit on core_e
xptma ptat_ref ptat_ref VSS VSS sg13_hv_nmos w=2u l=4u     ; mirror load, long for matching
xptmb ptat_cmp ptat_ref VSS VSS sg13_hv_nmos w=2u l=4u     ; mirror load, long for matching
xptoff ptat_cmp off_h VSS VSS sg13_hv_nmos w=0.5u l=0.45u  ; minimum, only pulls a gate node
xptn ptat_n ptat_cmp VSS VSS sg13_hv_nmos w=1u l=1u        ; gain stage, rail-to-rail output
xptp ptat_n pgate AVDD AVDD sg13_hv_pmos w=1u l=4u         ; quarter mirror load
xptnoff ptat_n on_h AVDD AVDD sg13_hv_pmos w=0.5u l=0.45u  ; minimum, holds the kick request in power-down
xptip ptat ptat_n AVDD AVDD sg13_hv_pmos w=0.5u l=1u       ; inverter
xptin ptat ptat_n VSS VSS sg13_hv_nmos w=0.5u l=1u         ; inverter
xkick kick sense AVDD AVDD sg13_hv_pmos w=0.5u l=10u       ; long, about 5 uA, while the core is dead
xkickp kick ptat AVDD AVDD sg13_hv_pmos w=0.5u l=30u       ; about 1.5 uA until R1 carries current, more than the amplifier sinks there
xkickoff amp_out off_h kick AVDD sg13_hv_pmos w=0.5u l=1u  ; no kick in power-down

* NMOS REFERENCE
xnrefp ngate pgate AVDD AVDD sg13_hv_pmos w=4u l=4u        ; unit mirror
xnref ngate ngate VSS VSS sg13_hv_nmos w=2u l=4u           ; 2.5 uA reference
xib_ota IB_OTA ngate VSS VSS sg13_hv_nmos w=4u l=4u        ; 5 uA
xib_iv IB_IV ngate VSS VSS sg13_hv_nmos w=4u l=4u          ; 5 uA

* VBP
xvbpr vbp_core vbp_core AVDD AVDD sg13_hv_pmos w=16u l=4u  ; MAIN replica
xvbps vbp_core ngate VSS VSS sg13_hv_nmos w=8.4u l=4u      ; 11.25 uA at the replica's V_DS
xvbpf vbp_core VBP VSS rppd w=0.5u l=38u b=0               ; 20 kOhm, no more noise than the replica
xvbpc VBP AVDD cap_cmim w=37u l=37u                        ; 2 pF to AVDD, so supply steps stay common
xvbpsw VBP fast_n vbp_core AVDD sg13_hv_pmos w=2u l=0.45u   ; shorts the filter while fast
xvbpd1 vbp_core fast_h vbp_core AVDD sg13_hv_pmos w=1u l=0.45u  ; half-size dummy
xvbpd2 VBP fast_h VBP AVDD sg13_hv_pmos w=1u l=0.45u       ; half-size dummy
xvbpoff VBP on_h AVDD AVDD sg13_hv_pmos w=1u l=0.45u       ; cells off in power-down

* VBC
* The drop across xvbcr is the V_SD of MAIN.
xvbcr AVDD vbc_src VSS rppd w=0.5u l=296u b=0              ; 154 kOhm, 0.48 V at 3.125 uA
xvbcd VBC VBC vbc_src AVDD sg13_hv_pmos w=2u l=1u          ; quarter CASC at quarter current
xvbcs VBC ngate VSS VSS sg13_hv_nmos w=2.5u l=4u           ; 3.125 uA
xvbcc VBC AVDD cap_cmim w=26u l=26u                        ; 1 pF against cascode kickback
xvbcoff VBC on_h AVDD AVDD sg13_hv_pmos w=1u l=0.45u       ; cascodes off in power-down

* VTRIM0
* A whole cell whose trim gate closes the loop through its cascode, so VTRIM0 is the trim gate at
* which main and trim together carry IREF at the cell's own V_DS, at every corner. The copy is
* full size because the trim's gm is low: a half-width trim read 68 mV high, and 1% of current
* error is 30 mV.
xtrimm trim_mid VBP AVDD AVDD sg13_hv_pmos w=16u l=4u      ; MAIN
xtrimt trim_mid VTRIM0 AVDD AVDD sg13_hv_pmos w=0.6u l=6u  ; TRIM
xtrimc VTRIM0 VBC trim_mid AVDD sg13_hv_pmos w=8u l=1u     ; CASC
xtrisc VTRIM0 vcn trim_x VSS sg13_hv_nmos w=20u l=1u       ; as the IREF cascode
xtrism trim_x iref_gate trim_s VSS sg13_hv_nmos w=100u l=10u ; as the IREF sink, 12.5 uA
xtrisr trim_s VSS VSS rppd w=0.5u l=31u b=0                ; as the IREF degeneration
xtrimoff VTRIM0 on_h AVDD AVDD sg13_hv_pmos w=0.5u l=0.45u ; minimum, only pulls a gate node

* VDIVG
* A follower drives the replica's source, because the divider gates take about 25 pF and the
* resistor leg alone could not charge them in time. The replica wells sit on their own source,
* as the divider's do on DIV.
xdivp div_gate pgate AVDD AVDD sg13_hv_pmos w=4u l=4u      ; unit mirror
xdivd div_gate div_gate div_top VSS sg13_hv_nmos w=8u l=1u ; follower's Vgs at the same density
xdivr div_top VSS VSS rppd w=0.5u l=1505u b=0              ; 774 kOhm, 1.95 V
xdivf AVDD div_gate div_ref VSS sg13_hv_nmos w=5u l=1u     ; follower, 1.56 uA
xdiva div_mid VDIVG div_ref div_ref sg13_hv_pmos w=48u l=8u ng=32   ; 32 units, upper half
xdivb VDIVG VDIVG div_mid div_ref sg13_hv_pmos w=48u l=8u ng=32     ; 32 units, lower half
xdivs VDIVG ngate VSS VSS sg13_hv_nmos w=1.25u l=4u        ; 32 x 48.83 nA
xdivoff VDIVG off_h VSS VSS sg13_hv_nmos w=1u l=0.45u      ; divider gate low in power-down
xdivroff div_ref off_h VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; minimum, the follower and replica wells would float

* The feeder's current lifts DIV and, through the divider's gate capacitance, VDIVG to near AVDD
* at start-up, and the 1.56 uA leg alone took 4 us to pull it back. The slow fall coupled into
* VBP and moved the first burst trims, so a boosted sink holds VDIVG low until bias_ok, and the
* leg then lifts it to its level well before the first trim. Released with the core instead, it
* let VDIVG ride up with DIV until 6 us after enable, past the first trim.
xdivsb div_boost ngate VSS VSS sg13_hv_nmos w=20u l=4u     ; 25 uA, sixteen times xdivs
xdivsw VDIVG okb_h div_boost VSS sg13_hv_nmos w=2u l=0.45u ; boost until bias_ok

* VCM
* Buffered like VCMC. The I-V input pair kicked the bare 600 kOhm leg by 10 mV at every
* full-scale step, and it took 1.5 us to recover, which showed as INL at mid-scale.
xvcmp vcm_ref pgate AVDD AVDD sg13_hv_pmos w=4u l=4u       ; unit mirror
xvcmr vcm_ref VSS VSS rppd w=0.5u l=1163u b=0              ; 600 kOhm
xvcmc vcm_ref VSS cap_cmim w=10u l=10u                     ; 0.15 pF, settles within bias_ok's delay
xcmt cm_tail ngate VSS VSS sg13_hv_nmos w=2u l=4u          ; 2.5 uA, as the VCMC buffer
xcma cm_mirror vcm_ref cm_tail VSS sg13_hv_nmos w=4u l=1u  ; as xbufa
xcmb cm_out VCM cm_tail VSS sg13_hv_nmos w=4u l=1u         ; as xbufb
xcmma cm_mirror cm_mirror AVDD AVDD sg13_hv_pmos w=2u l=2u ; as xbufma
xcmmb cm_out cm_mirror AVDD AVDD sg13_hv_pmos w=2u l=2u    ; as xbufmb
xcmc cm_out VSS cap_cmim w=26u l=26u                       ; 1 pF dominant pole
xcmf AVDD cm_out VCM VSS sg13_hv_nmos w=8u l=1u            ; follower
xcms VCM ngate VSS VSS sg13_hv_nmos w=2u l=4u              ; 2.5 uA
xcml VCM VSS cap_cmim w=18u l=18u                          ; 0.5 pF, output pole well above the loop
xcmoff cm_out off_h VSS VSS sg13_hv_nmos w=0.5u l=0.45u    ; follower off in power-down
xvcmoff VCM off_h VSS VSS sg13_hv_nmos w=0.5u l=0.45u     ; minimum, defines the line in power-down

* VCMC
xvcrp vcmc_ref pgate AVDD AVDD sg13_hv_pmos w=4u l=4u      ; unit mirror
xvcrr vcmc_ref VSS VSS rppd w=0.5u l=1163u b=0             ; 600 kOhm, same as VCM
xvcrc vcmc_ref VSS cap_cmim w=10u l=10u                    ; 0.15 pF, settles within bias_ok's delay
xbuft buf_tail ngate VSS VSS sg13_hv_nmos w=2u l=4u        ; 2.5 uA, slews buf_out in time
xbufa buf_mirror vcmc_ref buf_tail VSS sg13_hv_nmos w=4u l=1u ; short for gm, 1.25 uA per side
xbufb buf_out VCMC buf_tail VSS sg13_hv_nmos w=4u l=1u     ; same as xbufa
xbufma buf_mirror buf_mirror AVDD AVDD sg13_hv_pmos w=2u l=2u ; mirror load, long for gain
xbufmb buf_out buf_mirror AVDD AVDD sg13_hv_pmos w=2u l=2u ; same as xbufma
xbufc buf_out VSS cap_cmim w=26u l=26u                     ; 1 pF dominant pole
xbuff AVDD buf_out VCMC VSS sg13_hv_nmos w=8u l=1u         ; follower
xbufs VCMC ngate VSS VSS sg13_hv_nmos w=2u l=4u            ; 2.5 uA, covers R_cal's current
xbufl VCMC VSS cap_cmim w=18u l=18u                        ; 0.5 pF, output pole well above the loop
xbufoff buf_out off_h VSS VSS sg13_hv_nmos w=0.5u l=0.45u  ; follower off in power-down
xvcmcoff VCMC off_h VSS VSS sg13_hv_nmos w=0.5u l=0.45u   ; minimum, defines the line and CAL in power-down

* CASCODE GATE
* Puts the sink cascodes' sources at 0.65 V.
xvcnp vcn pgate AVDD AVDD sg13_hv_pmos w=4u l=4u           ; unit mirror
xvcnd vcn vcn vcn_src VSS sg13_hv_nmos w=4u l=1u           ; sink cascode density
xvcnr vcn_src VSS VSS rppd w=0.5u l=505u b=0               ; 260 kOhm, 0.65 V
xvcnoff vcn off_h VSS VSS sg13_hv_nmos w=0.5u l=0.45u      ; minimum, only pulls a gate node

* IREF
xirp iref_core pgate AVDD AVDD sg13_hv_pmos w=20u l=4u     ; 12.5 uA
xirdc iref_core vcn iref_dx VSS sg13_hv_nmos w=20u l=1u    ; same as the sink cascode
xirdm iref_dx iref_core iref_ds VSS sg13_hv_nmos w=100u l=10u   ; same as the sink
xirdr iref_ds VSS VSS rppd w=0.5u l=31u b=0                ; same as the sink degeneration
xirf iref_core iref_gate VSS rppd w=0.5u l=38u b=0         ; 20 kOhm filter
xirc iref_gate VSS cap_cmim w=26u l=26u                    ; 1 pF, the sink gate adds 3 pF
xirsw iref_gate fast_h iref_core VSS sg13_hv_nmos w=2u l=0.45u  ; shorts the filter while fast
xird1 iref_core fast_n iref_core VSS sg13_hv_nmos w=1u l=0.45u  ; half-size dummy
xird2 iref_gate fast_n iref_gate VSS sg13_hv_nmos w=1u l=0.45u  ; half-size dummy
xiroff iref_gate off_h VSS VSS sg13_hv_nmos w=1u l=0.45u   ; pulls 4 pF of gate line
xisc IREF vcn iref_x VSS sg13_hv_nmos w=20u l=1u           ; cascode
xism iref_x iref_gate iref_s VSS sg13_hv_nmos w=100u l=10u ; 1000 um2 against flicker noise
xisr iref_s VSS VSS rppd w=0.5u l=31u b=0                  ; 16 kOhm, 0.2 V

* IOFF
xofp ioff_core pgate AVDD AVDD sg13_hv_pmos w=20u l=4u     ; 12.5 uA, one eighth of IOFF
xofdc ioff_core vcn ioff_dx VSS sg13_hv_nmos w=20u l=1u    ; one eighth of the sink cascode
xofdm ioff_dx ioff_core ioff_ds VSS sg13_hv_nmos w=20u l=10u    ; one eighth of the sink
xofdr ioff_ds VSS VSS rppd w=1u l=62u b=0                  ; eight times the sink degeneration
xoff ioff_core ioff_gate VSS rppd w=0.5u l=38u b=0         ; 20 kOhm filter
xofc ioff_gate VSS cap_cmim w=26u l=26u                    ; 1 pF, the sink gate adds 5 pF
xofsw ioff_gate fast_h ioff_core VSS sg13_hv_nmos w=2u l=0.45u  ; shorts the filter while fast
xofd1 ioff_core fast_n ioff_core VSS sg13_hv_nmos w=1u l=0.45u  ; half-size dummy
xofd2 ioff_gate fast_n ioff_gate VSS sg13_hv_nmos w=1u l=0.45u  ; half-size dummy
xofoff ioff_gate off_h VSS VSS sg13_hv_nmos w=1u l=0.45u   ; pulls 6 pF of gate line
xosc IOFF vcn ioff_x VSS sg13_hv_nmos w=160u l=1u          ; cascode
xosm ioff_x ioff_gate ioff_s VSS sg13_hv_nmos w=160u l=10u ; 1600 um2, V_DSAT under 0.3 V
xosr ioff_s VSS VSS rppd w=8u l=62u b=0                    ; 2 kOhm, 0.2 V, same squares as xofdr

* READY
* run needs the core (sense and ptat), supply and steady. supply compares AVDD with div_top, a
* mirror copy that falls with AVDD, so it is high at any AVDD at which the core runs and does not
* check the AVDD level. steady falls while AVDD rises faster than about 0.2 V/us, because avdd_lag
* then trails AVDD by more than a pMOS threshold, so bias_ok waits for the end of a fast ramp only.
* The ramp detector's load is a resistor, not a sink on ngate, because its edge kicked every
* line through the sink's gate.
xsupp supply div_top AVDD AVDD sg13_hv_pmos w=8u l=2u      ; wide, trips close to its threshold
xsupn supply ngate VSS VSS sg13_hv_nmos w=0.5u l=4u        ; 0.625 uA
xlagr AVDD avdd_lag VSS rhigh w=0.5u l=920u b=0            ; 2.5 MOhm
xlagc avdd_lag VSS cap_cmim w=31u l=31u                    ; 1.44 pF, 3.6 us
xrampp ramp avdd_lag AVDD AVDD sg13_hv_pmos w=2u l=1u      ; on while AVDD outruns avdd_lag
xrampr ramp VSS VSS rhigh w=0.5u l=1100u b=0               ; 3 MOhm, also holds ramp low in power-down
xsteadyp steady ramp AVDD AVDD sg13_hv_pmos w=0.5u l=1u    ; inverter
xsteadyn steady ramp VSS VSS sg13_hv_nmos w=0.5u l=1u      ; inverter
xcorep sense_n sense AVDD AVDD sg13_hv_pmos w=0.5u l=1u    ; NAND of sense and ptat, core running
xcorep2 sense_n ptat AVDD AVDD sg13_hv_pmos w=0.5u l=1u    ; NAND
xcoren sense_n sense core_mid VSS sg13_hv_nmos w=1u l=1u   ; NAND
xcoren2 core_mid ptat VSS VSS sg13_hv_nmos w=1u l=1u       ; NAND
xcorebp core_ok sense_n AVDD AVDD sg13_hv_pmos w=0.5u l=1u ; inverter
xcorebn core_ok sense_n VSS VSS sg13_hv_nmos w=0.5u l=1u   ; inverter
xrunip run_n core_ok AVDD AVDD sg13_hv_pmos w=0.5u l=1u    ; NAND of core_ok, supply and steady
xrunip2 run_n supply AVDD AVDD sg13_hv_pmos w=0.5u l=1u    ; NAND
xrunip3 run_n steady AVDD AVDD sg13_hv_pmos w=0.5u l=1u    ; NAND
xrunin run_n core_ok run_mid VSS sg13_hv_nmos w=1u l=1u    ; NAND
xrunin2 run_mid supply run_mid2 VSS sg13_hv_nmos w=1u l=1u ; NAND
xrunin3 run_mid2 steady VSS VSS sg13_hv_nmos w=1u l=1u     ; NAND
xrunbp run run_n AVDD AVDD sg13_hv_pmos w=2u l=0.45u     ; drives the delay RC
xrunbn run run_n VSS VSS sg13_hv_nmos w=1u l=0.45u       ; drives the delay RC
xokr run ok_delay VSS rppd w=0.5u l=750u b=0               ; 390 kOhm, past the core's settling at every corner
xokc ok_delay VSS cap_cmim w=77u l=77u                     ; 8.9 pF
xokoff ok_delay off_h VSS VSS sg13_hv_nmos w=0.5u l=0.45u  ; minimum, discharges the delay cap
xokip okb_h ok_delay AVDD AVDD sg13_hv_pmos w=0.5u l=1u    ; slow input, long to limit crossing current
xokin okb_h ok_delay VSS VSS sg13_hv_nmos w=0.5u l=1u      ; slow input, long to limit crossing current
xokbp ok_h okb_h AVDD AVDD sg13_hv_pmos w=0.5u l=0.45u     ; minimum, drives the down shifter
xokbn ok_h okb_h VSS VSS sg13_hv_nmos w=0.5u l=0.45u       ; minimum, drives the down shifter
xokdown DVDD VSS ok_h okb_h bias_ok caldac_bias_down

* POWER-DOWN
xpgoff pgate on_h AVDD AVDD sg13_hv_pmos w=1u l=0.45u      ; holds the whole mirror off
xampoff amp_out off_h VSS VSS sg13_hv_nmos w=0.5u l=0.45u  ; minimum, only pulls a gate node
xamptoff amp_tail off_h VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; minimum, the tail sits between off devices
xngoff ngate off_h VSS VSS sg13_hv_nmos w=0.5u l=0.45u     ; minimum, only pulls a gate node
.ends caldac_bias
