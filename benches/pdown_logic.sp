caldac power-down, deck 2: synthesised sequencer from the kit's cells, active spell, then EN low

.include $SIGNOFF_HEADER
.include $ROOT/build/logic/caldac_seq.spice

.param tclk={1/6.144e6}
.param tload={16*tclk}
.param trst=0.05u
.param ten=0.1u
.param tbias=0.2u
.param toff=0.75u

* SUPPLY
vdvdd dvdd 0 {dvdd}

* PINS
* bias_ok comes from a source here. It rises 0.1 us after EN, so START ends
* through the synchroniser and the sequencer is in PRESET when EN falls.
vclk clk_s 0 pulse(0 {dvdd} 0 0.2n 0.2n {tclk/2-0.2n} {tclk})
vrst rst_s 0 pwl(0 0 {trst} 0 {trst+0.2n} {dvdd})
ven en_s 0 pwl(0 0 {ten} 0 {ten+0.2n} {dvdd} {toff} {dvdd} {toff+0.2n} 0)
vload load_s 0 pulse(0 {dvdd} {tload-tclk/2} 0.2n 0.2n {tclk-0.2n} {tload})
vbias bias_s 0 pwl(0 0 {tbias} 0 {tbias+0.2n} {dvdd})
rclk clk_s clk 50
rrst rst_s rst_n 50
ren en_s en 50
rload_pin load_s load 50
rbias bias_s bias_ok 2k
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

* SEQUENCER
* The outputs are left open. They are static in power-down, and the level
* shifters that they drive in the converter draw no current from DVDD there.
xlogic clk rst_n en load code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 bias_ok
+ on16 on15 on14 on13 on12 on11 on10 on9 on8 on7 on6 on5 on4 on3 on2 on1 on0
+ cal16 cal15 cal14 cal13 cal12 cal11 cal10 cal9 cal8 cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0
+ div16 div15 div14 div13 div12 div11 div10 div9 div8 div7 div6 div5 div4 div3 div2 div1 div0
+ trk16 trk15 trk14 trk13 trk12 trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0
+ d7 d6 d5 d4 d3 d2 d1 d0 pd_n fast preset wide ready
+ dvdd 0 caldac_seq

* reltol was chosen from runs with it halved (doc/notes/pdown-bench.md).
.options rshunt=1e12 klu reltol=2e-3
.save v(en) v(pd_n) i(vdvdd)

.control
tran 20n 3.75u
wrdata pdown_logic.txt v(en) v(pd_n) i(vdvdd)
.endc
.end
