caldac power-down, deck 1: converter and co-simulated sequencer, active at code 0, then EN low

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/analog/caldac_top.spice
.include $ROOT/benches/seq_shell.spice

.param tclk={1/6.144e6}
.param tload={16*tclk}
.param ten=1u
.param toff=9u

* SUPPLIES AND LOAD
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref ref_s 0 1.5
rref ref_s ref 10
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

* The held trim gates have no DC path while their switches are open, so the
* operating point is singular without rshunt.
* reltol was chosen from runs with it halved (doc/notes/pdown-bench.md).
.options rshunt=1e12 klu reltol=2e-3
.save v(en) v(pd_n) v(cal0) v(bias_ok) i(vavdd) i(vdvdd)

.control
tran 20n 31.8u
wrdata pdown_converter.txt v(en) v(pd_n) v(cal0) v(bias_ok) i(vavdd) i(vdvdd)
.endc
.end
