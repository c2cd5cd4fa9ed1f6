* LEVEL SHIFTER
* same circuit as the array's; the falling output leads, so each branch makes before it breaks
.subckt caldac_div_shift AVDD DVDD VSS in out outb
xinvp inb in DVDD DVDD sg13_lv_pmos w=0.6u l=0.13u        ; complement, DVDD domain
xinvn inb in VSS VSS sg13_lv_nmos w=0.3u l=0.13u          ; complement, DVDD domain
xpulln outb in VSS VSS sg13_hv_nmos w=2u l=0.45u          ; wide, must win at 1.08 V gate drive
xpullc out inb VSS VSS sg13_hv_nmos w=2u l=0.45u          ; wide, must win at 1.08 V gate drive
xlatchb outb out AVDD AVDD sg13_hv_pmos w=0.3u l=1u       ; weak cross-coupled load
xlatch out outb AVDD AVDD sg13_hv_pmos w=0.3u l=1u        ; weak cross-coupled load
.ends caldac_div_shift

* SPLITTER
* Every unit is a 1.5 um finger (ng), because narrow-width effects would otherwise make a wide
* branch carry more per micron than the unit and the terminator.
* The unit wells sit at DIV, so the split does not move with AVDD. A replica of the unit that
* sets VDIVG must tie its well to its own source in the same way.
.subckt caldac_div AVDD DVDD VSS VDIVG DIV S d0 d1 d2 d3 d4 d5 d6 d7

* branch 7
xu7a mid7 VDIVG DIV DIV sg13_hv_pmos w=192u l=8u ng=128   ; 128 units, upper half
xu7b out7 VDIVG mid7 DIV sg13_hv_pmos w=192u l=8u ng=128  ; 128 units, lower half
xs7 S sel7_n out7 AVDD sg13_hv_pmos w=4u l=0.45u          ; to S, scaled with branch current
xd7 VSS sel7 out7 AVDD sg13_hv_pmos w=4u l=0.45u          ; to VSS, same as the S switch
xsh7 AVDD DVDD VSS d7 sel7 sel7_n caldac_div_shift

* branch 6
xu6a mid6 VDIVG DIV DIV sg13_hv_pmos w=96u l=8u ng=64     ; 64 units, upper half
xu6b out6 VDIVG mid6 DIV sg13_hv_pmos w=96u l=8u ng=64    ; 64 units, lower half
xs6 S sel6_n out6 AVDD sg13_hv_pmos w=2u l=0.45u          ; to S, scaled with branch current
xd6 VSS sel6 out6 AVDD sg13_hv_pmos w=2u l=0.45u          ; to VSS, same as the S switch
xsh6 AVDD DVDD VSS d6 sel6 sel6_n caldac_div_shift

* branch 5
xu5a mid5 VDIVG DIV DIV sg13_hv_pmos w=48u l=8u ng=32     ; 32 units, upper half
xu5b out5 VDIVG mid5 DIV sg13_hv_pmos w=48u l=8u ng=32    ; 32 units, lower half
xs5 S sel5_n out5 AVDD sg13_hv_pmos w=1u l=0.45u          ; to S, scaled with branch current
xd5 VSS sel5 out5 AVDD sg13_hv_pmos w=1u l=0.45u          ; to VSS, same as the S switch
xsh5 AVDD DVDD VSS d5 sel5 sel5_n caldac_div_shift

* branch 4
xu4a mid4 VDIVG DIV DIV sg13_hv_pmos w=24u l=8u ng=16     ; 16 units, upper half
xu4b out4 VDIVG mid4 DIV sg13_hv_pmos w=24u l=8u ng=16    ; 16 units, lower half
xs4 S sel4_n out4 AVDD sg13_hv_pmos w=0.5u l=0.45u        ; to S, small current
xd4 VSS sel4 out4 AVDD sg13_hv_pmos w=0.5u l=0.45u        ; to VSS, same as the S switch
xsh4 AVDD DVDD VSS d4 sel4 sel4_n caldac_div_shift

* branch 3
xu3a mid3 VDIVG DIV DIV sg13_hv_pmos w=12u l=8u ng=8      ; 8 units, upper half
xu3b out3 VDIVG mid3 DIV sg13_hv_pmos w=12u l=8u ng=8     ; 8 units, lower half
xs3 S sel3_n out3 AVDD sg13_hv_pmos w=0.5u l=0.45u        ; to S, small current
xd3 VSS sel3 out3 AVDD sg13_hv_pmos w=0.5u l=0.45u        ; to VSS, same as the S switch
xsh3 AVDD DVDD VSS d3 sel3 sel3_n caldac_div_shift

* branch 2
xu2a mid2 VDIVG DIV DIV sg13_hv_pmos w=6u l=8u ng=4       ; 4 units, upper half
xu2b out2 VDIVG mid2 DIV sg13_hv_pmos w=6u l=8u ng=4      ; 4 units, lower half
xs2 S sel2_n out2 AVDD sg13_hv_pmos w=0.5u l=0.45u        ; to S, small current
xd2 VSS sel2 out2 AVDD sg13_hv_pmos w=0.5u l=0.45u        ; to VSS, same as the S switch
xsh2 AVDD DVDD VSS d2 sel2 sel2_n caldac_div_shift

* branch 1
xu1a mid1 VDIVG DIV DIV sg13_hv_pmos w=3u l=8u ng=2       ; 2 units, upper half
xu1b out1 VDIVG mid1 DIV sg13_hv_pmos w=3u l=8u ng=2      ; 2 units, lower half
xs1 S sel1_n out1 AVDD sg13_hv_pmos w=0.5u l=0.45u        ; to S, small current
xd1 VSS sel1 out1 AVDD sg13_hv_pmos w=0.5u l=0.45u        ; to VSS, same as the S switch
xsh1 AVDD DVDD VSS d1 sel1 sel1_n caldac_div_shift

* branch 0
xu0a mid0 VDIVG DIV DIV sg13_hv_pmos w=1.5u l=8u ng=1     ; 1 unit, upper half
xu0b out0 VDIVG mid0 DIV sg13_hv_pmos w=1.5u l=8u ng=1    ; 1 unit, lower half
xs0 S sel0_n out0 AVDD sg13_hv_pmos w=0.5u l=0.45u        ; to S, small current
xd0 VSS sel0 out0 AVDD sg13_hv_pmos w=0.5u l=0.45u        ; to VSS, same as the S switch
xsh0 AVDD DVDD VSS d0 sel0 sel0_n caldac_div_shift

* terminating unit
xterma midt VDIVG DIV DIV sg13_hv_pmos w=1.5u l=8u        ; one unit, upper half
xtermb outt VDIVG midt DIV sg13_hv_pmos w=1.5u l=8u       ; one unit, lower half
xtermd VSS VSS outt AVDD sg13_hv_pmos w=0.5u l=0.45u      ; always on, copies a branch's VSS path
.ends caldac_div
