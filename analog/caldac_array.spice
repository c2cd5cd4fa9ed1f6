* LEVEL SHIFTER
* The falling output always leads the rising one, which gives the make-before-break order of
* the switches it drives.
.subckt caldac_array_shift AVDD DVDD VSS in out outb
xinvp inb in DVDD DVDD sg13_lv_pmos w=0.6u l=0.13u        ; complement, DVDD domain
xinvn inb in VSS VSS sg13_lv_nmos w=0.3u l=0.13u          ; complement, DVDD domain
xpulln outb in VSS VSS sg13_hv_nmos w=2u l=0.45u          ; wide, must win at 1.08 V gate drive
xpullc out inb VSS VSS sg13_hv_nmos w=2u l=0.45u          ; wide, must win at 1.08 V gate drive
xlatchb outb out AVDD AVDD sg13_hv_pmos w=0.3u l=1u       ; weak cross-coupled load
xlatch out outb AVDD AVDD sg13_hv_pmos w=0.3u l=1u        ; weak cross-coupled load
.ends caldac_array_shift

* UNIT CELL
* Port names must not differ from CAL or DIV by case alone, because SPICE ignores case.
* Cells without a DIV driver tie divsel_n to AVDD and divsel to VSS.
.subckt caldac_array_cell AVDD DVDD VSS VBP VBC CALG S CAL DIV tos tocal track divsel divsel_n

* sources and cascode
xmain mid VBP AVDD AVDD sg13_hv_pmos w=16u l=4u           ; shared size, 11.25 uA
xtrim mid held AVDD AVDD sg13_hv_pmos w=0.6u l=6u         ; shared size, 1.25 uA
xcasc drain VBC mid AVDD sg13_hv_pmos w=8u l=1u           ; shared size, 12.5 uA

* steering
xsws S on_n drain AVDD sg13_hv_pmos w=4u l=0.45u          ; low drop keeps CASC saturated at DIV
xswc CAL cal_n drain AVDD sg13_hv_pmos w=4u l=0.45u       ; same as S, so CAL sees the V_DS of S
xswd DIV divsel_n drain AVDD sg13_hv_pmos w=4u l=0.45u    ; same as S
xdump1 dump1 on_h drain AVDD sg13_hv_pmos w=1u l=0.45u    ; DUMP stack, on only when none selected
xdump2 dump2 cal_h dump1 AVDD sg13_hv_pmos w=1u l=0.45u   ; DUMP stack
xdump3 VSS divsel dump2 AVDD sg13_hv_pmos w=1u l=0.45u    ; DUMP stack
xshon AVDD DVDD VSS tos on_h on_n caldac_array_shift
xshcal AVDD DVDD VSS tocal cal_h cal_n caldac_array_shift

* hold
* The nMOS lets the held node go below the pMOS threshold, which the +5% trim needs at ss_cold.
* The dummy width balances the charge of both switches over the corners (0.015% of I_U at most).
xhold held trk_n CALG AVDD sg13_hv_pmos w=4u l=0.45u      ; 5.4 kOhm with the nMOS at ss_cold
xholdn held trk_h CALG VSS sg13_hv_nmos w=0.5u l=0.45u    ; low end of the trim range
xdummy held trk_h held AVDD sg13_hv_pmos w=1.5u l=0.45u   ; charge balance, set by transient
xshtrk AVDD DVDD VSS track trk_h trk_n caldac_array_shift
xchold held AVDD cap_cmim w=25.8u l=25.8u                 ; 1.0 pF, returned to the trim source
.ends caldac_array_cell

* ARRAY
.subckt caldac_array AVDD DVDD VSS VBP VBC CALG S CAL DIV
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 cal16
+ div15 div16
+ trk0 trk1 trk2 trk3 trk4 trk5 trk6 trk7 trk8 trk9 trk10 trk11 trk12 trk13 trk14 trk15 trk16

* cells without a DIV driver
xcell0 AVDD DVDD VSS VBP VBC CALG S CAL DIV on0 cal0 trk0 VSS AVDD caldac_array_cell
xcell1 AVDD DVDD VSS VBP VBC CALG S CAL DIV on1 cal1 trk1 VSS AVDD caldac_array_cell
xcell2 AVDD DVDD VSS VBP VBC CALG S CAL DIV on2 cal2 trk2 VSS AVDD caldac_array_cell
xcell3 AVDD DVDD VSS VBP VBC CALG S CAL DIV on3 cal3 trk3 VSS AVDD caldac_array_cell
xcell4 AVDD DVDD VSS VBP VBC CALG S CAL DIV on4 cal4 trk4 VSS AVDD caldac_array_cell
xcell5 AVDD DVDD VSS VBP VBC CALG S CAL DIV on5 cal5 trk5 VSS AVDD caldac_array_cell
xcell6 AVDD DVDD VSS VBP VBC CALG S CAL DIV on6 cal6 trk6 VSS AVDD caldac_array_cell
xcell7 AVDD DVDD VSS VBP VBC CALG S CAL DIV on7 cal7 trk7 VSS AVDD caldac_array_cell
xcell8 AVDD DVDD VSS VBP VBC CALG S CAL DIV on8 cal8 trk8 VSS AVDD caldac_array_cell
xcell9 AVDD DVDD VSS VBP VBC CALG S CAL DIV on9 cal9 trk9 VSS AVDD caldac_array_cell
xcell10 AVDD DVDD VSS VBP VBC CALG S CAL DIV on10 cal10 trk10 VSS AVDD caldac_array_cell
xcell11 AVDD DVDD VSS VBP VBC CALG S CAL DIV on11 cal11 trk11 VSS AVDD caldac_array_cell
xcell12 AVDD DVDD VSS VBP VBC CALG S CAL DIV on12 cal12 trk12 VSS AVDD caldac_array_cell
xcell13 AVDD DVDD VSS VBP VBC CALG S CAL DIV on13 cal13 trk13 VSS AVDD caldac_array_cell
xcell14 AVDD DVDD VSS VBP VBC CALG S CAL DIV on14 cal14 trk14 VSS AVDD caldac_array_cell

* cells with a DIV driver
xcell15 AVDD DVDD VSS VBP VBC CALG S CAL DIV on15 cal15 trk15 div15_h div15_n caldac_array_cell
xshdiv15 AVDD DVDD VSS div15 div15_h div15_n caldac_array_shift
xcell16 AVDD DVDD VSS VBP VBC CALG S CAL DIV on16 cal16 trk16 div16_h div16_n caldac_array_cell
xshdiv16 AVDD DVDD VSS div16 div16_h div16_n caldac_array_shift

* WIRE LOADS
* estimates, 5 fF for each of 17 cell pitches
cwire_s S VSS 85f       ; estimate
cwire_cal CAL VSS 85f   ; estimate
cwire_div DIV VSS 85f   ; estimate
cwire_calg CALG VSS 85f ; estimate
cwire_vbp VBP VSS 85f   ; estimate
cwire_vbc VBC VSS 85f   ; estimate
.ends caldac_array
