caldac power-down bench: active from 1 us at code 0, EN low at 9 us, supply currents 20 us later

.include analog/caldac_top.spice
.include benches/seq_shell.spice
.include $ROOT/build/logic/caldac_seq.spice

.param tclk={1/6.144e6}
.param tload={16*tclk}
.param ten=1u
.param toff=9u

* SUPPLIES AND LOAD
* The sequencer's cells have their own DVDD source so that the logic share
* is read apart from the converter's DVDD current.
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vdlogic dvdd_logic 0 {dvdd}
vref ref 0 1.5
rload out ref 10k
cload out ref 50p

* PINS
vclk clk_s 0 pulse(0 {dvdd} 0 0.2n 0.2n {tclk/2-0.2n} {tclk})
vrst rst_s 0 pwl(0 0 0.3u 0 0.3002u {dvdd})
ven en_s 0 pwl(0 0 {ten} 0 {ten+0.2n} {dvdd} {toff} {dvdd} {toff+0.2n} 0)
vload load_s 0 pulse(0 {dvdd} {tload-tclk/2} 0.2n 0.2n {tclk-0.2n} {tload})
rclk clk_s clk 50
rrst rst_s rst_n 50
ren en_s en 50
rload_pin load_s load 50
rcode code_low 0 50
rc11 code_low code11 1m
rc10 code_low code10 1m
rc9 code_low code9 1m
rc8 code_low code8 1m
rc7 code_low code7 1m
rc6 code_low code6 1m
rc5 code_low code5 1m
rc4 code_low code4 1m
rc3 code_low code3 1m
rc2 code_low code2 1m
rc1 code_low code1 1m
rc0 code_low code0 1m

* SEQUENCER AND CONVERTER
xseq clk rst_n en load bias_ok code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ on16 on15 on14 on13 on12 on11 on10 on9 on8 on7 on6 on5 on4 on3 on2 on1 on0
+ cal16 cal15 cal14 cal13 cal12 cal11 cal10 cal9 cal8 cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0
+ div16 div15
+ trk16 trk15 trk14 trk13 trk12 trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0
+ d7 d6 d5 d4 d3 d2 d1 d0 pd_n fast preset wide ready
+ caldac_seq_shell
xdut avdd dvdd 0 out bias_ok pd_n fast preset wide
+ d0 d1 d2 d3 d4 d5 d6 d7
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 cal16
+ div15 div16
+ trk0 trk1 trk2 trk3 trk4 trk5 trk6 trk7 trk8 trk9 trk10 trk11 trk12 trk13 trk14 trk15 trk16
+ caldac_top

* SEQUENCER CELLS
* The synthesised sequencer runs beside the co-simulated one from the same
* pins and bias_ok, so its supply current is the logic share. Its outputs
* are left open because they are static low in power-down.
xlogic clk rst_n en load code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 bias_ok
+ logic_on16 logic_on15 logic_on14 logic_on13 logic_on12 logic_on11 logic_on10 logic_on9
+ logic_on8 logic_on7 logic_on6 logic_on5 logic_on4 logic_on3 logic_on2 logic_on1 logic_on0
+ logic_cal16 logic_cal15 logic_cal14 logic_cal13 logic_cal12 logic_cal11 logic_cal10 logic_cal9
+ logic_cal8 logic_cal7 logic_cal6 logic_cal5 logic_cal4 logic_cal3 logic_cal2 logic_cal1 logic_cal0
+ logic_div16 logic_div15 logic_div14 logic_div13 logic_div12 logic_div11 logic_div10 logic_div9
+ logic_div8 logic_div7 logic_div6 logic_div5 logic_div4 logic_div3 logic_div2 logic_div1 logic_div0
+ logic_trk16 logic_trk15 logic_trk14 logic_trk13 logic_trk12 logic_trk11 logic_trk10 logic_trk9
+ logic_trk8 logic_trk7 logic_trk6 logic_trk5 logic_trk4 logic_trk3 logic_trk2 logic_trk1 logic_trk0
+ logic_d7 logic_d6 logic_d5 logic_d4 logic_d3 logic_d2 logic_d1 logic_d0
+ logic_pd_n logic_fast logic_preset logic_wide logic_ready
+ dvdd_logic 0 caldac_seq

* The held trim gates have no DC path while their switches are open, so the
* operating point is singular without rshunt.
* The row needs microamperes, not the tenths of a millivolt of the linearity
* benches, so default tolerances and a 20 ns step limit hold down the cost of
* the 5000 cell transistors.
.options method=gear rshunt=1e12 klu
.save v(en) v(pd_n) v(logic_pd_n) i(vavdd) i(vdvdd) i(vdlogic)

.control
tran 20n 29.2u
wrdata pdown_wave.txt v(en) v(pd_n) v(logic_pd_n) i(vavdd) i(vdvdd) i(vdlogic)
.endc
.end
