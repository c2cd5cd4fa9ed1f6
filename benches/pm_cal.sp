pm_cal: calibration loop gain by a Tian probe between the OTA output and CALG, in the converter built from its blocks

* SUPPLIES AND LOAD
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
vret ret 0 1.5
rload OUT ret 10k
cload OUT ret 50p

* LOGIC LEVELS
* One source per group of inputs that a mode changes, each input through its own 2 kOhm.
vhigh high 0 {dvdd}
vlow low 0 0
vwide widesrc 0 0
vslot slot 0 0        $ cell 0 in CAL, the spare in its role
vpreset presetsrc 0 0 $ the PRESET state

* BIAS AND OTA CONTROLS
rpd high pd_n 2k
rfast low fast 2k
rpreset presetsrc preset 2k
rwide widesrc wide 2k

* CELL CONTROLS
* Code 2047 puts eight M roles on S. The feeder stays on DIV in every state but OFF.
ron0 presetsrc on0 2k
ron1 high on1 2k
ron2 high on2 2k
ron3 high on3 2k
ron4 high on4 2k
ron5 high on5 2k
ron6 high on6 2k
ron7 high on7 2k
ron8 low on8 2k
ron9 low on9 2k
ron10 low on10 2k
ron11 low on11 2k
ron12 low on12 2k
ron13 low on13 2k
ron14 low on14 2k
ron15 low on15 2k
ron16 slot on16 2k
rcal0 slot cal0 2k
rcal1 low cal1 2k
rcal2 low cal2 2k
rcal3 low cal3 2k
rcal4 low cal4 2k
rcal5 low cal5 2k
rcal6 low cal6 2k
rcal7 low cal7 2k
rcal8 low cal8 2k
rcal9 low cal9 2k
rcal10 low cal10 2k
rcal11 low cal11 2k
rcal12 low cal12 2k
rcal13 low cal13 2k
rcal14 low cal14 2k
rcal15 low cal15 2k
rcal16 presetsrc cal16 2k
rdiv15 high div15 2k
rdiv16 low div16 2k
rtrk0 high trk0 2k
rtrk1 presetsrc trk1 2k
rtrk2 presetsrc trk2 2k
rtrk3 presetsrc trk3 2k
rtrk4 presetsrc trk4 2k
rtrk5 presetsrc trk5 2k
rtrk6 presetsrc trk6 2k
rtrk7 presetsrc trk7 2k
rtrk8 presetsrc trk8 2k
rtrk9 presetsrc trk9 2k
rtrk10 presetsrc trk10 2k
rtrk11 presetsrc trk11 2k
rtrk12 presetsrc trk12 2k
rtrk13 presetsrc trk13 2k
rtrk14 presetsrc trk14 2k
rtrk15 presetsrc trk15 2k
rtrk16 presetsrc trk16 2k

* DIVIDER CONTROLS
rd0 low d0 2k
rd1 low d1 2k
rd2 low d2 2k
rd3 low d3 2k
rd4 low d4 2k
rd5 low d5 2k
rd6 low d6 2k
rd7 low d7 2k

* HELD GATES
* Outside the PRESET state the held gates of cells 1 to 16 have no DC path. 1 GOhm to VTRIM0
* stands in for the charge of their last refresh, so their cells run at the nominal current. The
* loop never passes these nodes, but in the PRESET state the hold switches close and the keepers
* would load the follower, so they are opened there.
rkeep1 xarray.xcell1.held VTRIM0 1g
rkeep2 xarray.xcell2.held VTRIM0 1g
rkeep3 xarray.xcell3.held VTRIM0 1g
rkeep4 xarray.xcell4.held VTRIM0 1g
rkeep5 xarray.xcell5.held VTRIM0 1g
rkeep6 xarray.xcell6.held VTRIM0 1g
rkeep7 xarray.xcell7.held VTRIM0 1g
rkeep8 xarray.xcell8.held VTRIM0 1g
rkeep9 xarray.xcell9.held VTRIM0 1g
rkeep10 xarray.xcell10.held VTRIM0 1g
rkeep11 xarray.xcell11.held VTRIM0 1g
rkeep12 xarray.xcell12.held VTRIM0 1g
rkeep13 xarray.xcell13.held VTRIM0 1g
rkeep14 xarray.xcell14.held VTRIM0 1g
rkeep15 xarray.xcell15.held VTRIM0 1g
rkeep16 xarray.xcell16.held VTRIM0 1g

* CONVERTER
xbias AVDD DVDD 0 pd_n fast bias_ok VBP VBC VCM VCMC VTRIM0 VDIVG CAL S IB_OTA IB_IV caldac_bias
cbias_ok bias_ok 0 5f  $ sequencer input
xarray AVDD DVDD 0 VBP VBC CALG S CAL DIV
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 cal16
+ div15 div16
+ trk0 trk1 trk2 trk3 trk4 trk5 trk6 trk7 trk8 trk9 trk10 trk11 trk12 trk13 trk14 trk15 trk16
+ caldac_array
xdiv AVDD DVDD 0 VDIVG DIV S d0 d1 d2 d3 d4 d5 d6 d7 caldac_div
xota AVDD DVDD 0 pd_n preset wide IB_OTA CAL VCMC VTRIM0 DRIVE CALG caldac_calota_core
xiv AVDD DVDD 0 pd_n IB_IV VCM S OUT caldac_iv

* BLOCK REFERENCE
* signoff finds a block by the name of its instance, which the core does not carry. This line
* names caldac_calota for it, and ngspice skips it.
.if (0)
xblock AVDD DVDD 0 pd_n preset wide IB_OTA CAL VCMC VTRIM0 CALG caldac_calota
.endif

* OPTIONS
* Newton from the nodesets below takes 100 to 400 iterations, so the default limit of 100 is
* raised. KLU takes a quarter of the time of the default solver here.
.options itl1=1000 klu

* NODESETS
* Written by benches/gen_pm_cal_nodesets.py from the block netlists. The control block
* fills ns1 onwards from the PRESET operating point, in the order of its net list.
.param ns_on=0 ns1=0 ns2=0 ns3=0 ns4=0 ns5=0 ns6=0 ns7=0 ns8=0 ns9=0 ns10=0 ns11=0 ns12=0 ns13=0
+ ns14=0 ns15=0 ns16=0 ns17=0 ns18=0 ns19=0 ns20=0 ns21=0 ns22=0 ns23=0 ns24=0 ns25=0 ns26=0
+ ns27=0 ns28=0 ns29=0 ns30=0 ns31=0 ns32=0 ns33=0 ns34=0 ns35=0 ns36=0 ns37=0 ns38=0 ns39=0
+ ns40=0 ns41=0 ns42=0 ns43=0 ns44=0 ns45=0 ns46=0 ns47=0 ns48=0 ns49=0 ns50=0 ns51=0 ns52=0
+ ns53=0 ns54=0 ns55=0 ns56=0 ns57=0 ns58=0 ns59=0 ns60=0 ns61=0 ns62=0 ns63=0 ns64=0 ns65=0
+ ns66=0 ns67=0 ns68=0 ns69=0 ns70=0 ns71=0 ns72=0 ns73=0 ns74=0 ns75=0 ns76=0 ns77=0 ns78=0
+ ns79=0 ns80=0 ns81=0 ns82=0 ns83=0 ns84=0 ns85=0 ns86=0 ns87=0 ns88=0 ns89=0 ns90=0 ns91=0
+ ns92=0 ns93=0 ns94=0 ns95=0 ns96=0 ns97=0 ns98=0 ns99=0 ns100=0 ns101=0 ns102=0 ns103=0
+ ns104=0 ns105=0 ns106=0 ns107=0 ns108=0 ns109=0 ns110=0 ns111=0 ns112=0 ns113=0 ns114=0
+ ns115=0 ns116=0 ns117=0 ns118=0 ns119=0 ns120=0 ns121=0 ns122=0 ns123=0 ns124=0 ns125=0
+ ns126=0 ns127=0 ns128=0 ns129=0 ns130=0 ns131=0 ns132=0 ns133=0 ns134=0 ns135=0 ns136=0
+ ns137=0 ns138=0 ns139=0 ns140=0 ns141=0 ns142=0 ns143=0 ns144=0 ns145=0 ns146=0 ns147=0
+ ns148=0 ns149=0 ns150=0 ns151=0 ns152=0 ns153=0 ns154=0 ns155=0 ns156=0 ns157=0 ns158=0
+ ns159=0 ns160=0 ns161=0 ns162=0 ns163=0 ns164=0 ns165=0 ns166=0 ns167=0 ns168=0 ns169=0
+ ns170=0 ns171=0 ns172=0 ns173=0 ns174=0 ns175=0 ns176=0 ns177=0 ns178=0 ns179=0 ns180=0
+ ns181=0 ns182=0 ns183=0 ns184=0 ns185=0 ns186=0 ns187=0 ns188=0 ns189=0 ns190=0 ns191=0
+ ns192=0 ns193=0 ns194=0 ns195=0 ns196=0 ns197=0 ns198=0 ns199=0 ns200=0 ns201=0 ns202=0
+ ns203=0 ns204=0 ns205=0 ns206=0 ns207=0 ns208=0 ns209=0 ns210=0 ns211=0 ns212=0 ns213=0
+ ns214=0 ns215=0 ns216=0 ns217=0 ns218=0 ns219=0 ns220=0 ns221=0 ns222=0 ns223=0 ns224=0
+ ns225=0 ns226=0 ns227=0 ns228=0 ns229=0 ns230=0 ns231=0 ns232=0 ns233=0 ns234=0 ns235=0
+ ns236=0 ns237=0 ns238=0 ns239=0 ns240=0 ns241=0 ns242=0 ns243=0 ns244=0 ns245=0 ns246=0
+ ns247=0 ns248=0 ns249=0 ns250=0 ns251=0 ns252=0 ns253=0 ns254=0 ns255=0 ns256=0 ns257=0
+ ns258=0 ns259=0 ns260=0 ns261=0 ns262=0 ns263=0 ns264=0 ns265=0 ns266=0 ns267=0 ns268=0
+ ns269=0 ns270=0 ns271=0 ns272=0 ns273=0 ns274=0 ns275=0 ns276=0 ns277=0 ns278=0 ns279=0
+ ns280=0 ns281=0 ns282=0 ns283=0 ns284=0 ns285=0 ns286=0 ns287=0 ns288=0 ns289=0 ns290=0
+ ns291=0 ns292=0 ns293=0 ns294=0 ns295=0 ns296=0 ns297=0 ns298=0 ns299=0 ns300=0 ns301=0
+ ns302=0 ns303=0 ns304=0 ns305=0 ns306=0 ns307=0 ns308=0 ns309=0 ns310=0 ns311=0 ns312=0
+ ns313=0 ns314=0 ns315=0 ns316=0 ns317=0 ns318=0 ns319=0 ns320=0 ns321=0 ns322=0
.if (ns_on == 1)
.nodeset v(bias_ok)={ns1} v(cal)={ns2} v(cal1)={ns3} v(cal10)={ns4} v(cal11)={ns5}
+ v(cal12)={ns6} v(cal13)={ns7} v(cal14)={ns8} v(cal15)={ns9} v(cal2)={ns10} v(cal3)={ns11}
+ v(cal4)={ns12} v(cal5)={ns13} v(cal6)={ns14} v(cal7)={ns15} v(cal8)={ns16} v(cal9)={ns17}
+ v(calg)={ns18} v(d0)={ns19} v(d1)={ns20} v(d2)={ns21} v(d3)={ns22} v(d4)={ns23} v(d5)={ns24}
+ v(d6)={ns25} v(d7)={ns26} v(div)={ns27} v(div15)={ns28} v(div16)={ns29} v(drive)={ns30}
+ v(fast)={ns31} v(ib_iv)={ns32} v(ib_ota)={ns33} v(on1)={ns34} v(on10)={ns35} v(on11)={ns36}
+ v(on12)={ns37} v(on13)={ns38} v(on14)={ns39} v(on15)={ns40} v(on2)={ns41} v(on3)={ns42}
+ v(on4)={ns43} v(on5)={ns44} v(on6)={ns45} v(on7)={ns46} v(on8)={ns47} v(on9)={ns48}
+ v(out)={ns49} v(pd_n)={ns50} v(s)={ns51} v(trk0)={ns52} v(vbc)={ns53} v(vbp)={ns54}
+ v(vcm)={ns55} v(vcmc)={ns56} v(vdivg)={ns57} v(vtrim0)={ns58} v(xarray.div15_h)={ns59}
+ v(xarray.div15_n)={ns60} v(xarray.div16_h)={ns61} v(xarray.div16_n)={ns62}
+ v(xarray.xcell0.drain)={ns63} v(xarray.xcell0.mid)={ns64} v(xarray.xcell1.cal_h)={ns65}
+ v(xarray.xcell1.cal_n)={ns66} v(xarray.xcell1.drain)={ns67} v(xarray.xcell1.mid)={ns68}
+ v(xarray.xcell1.on_h)={ns69} v(xarray.xcell1.on_n)={ns70} v(xarray.xcell1.xshcal.inb)={ns71}
+ v(xarray.xcell1.xshon.inb)={ns72} v(xarray.xcell10.cal_h)={ns73}
+ v(xarray.xcell10.cal_n)={ns74} v(xarray.xcell10.drain)={ns75} v(xarray.xcell10.mid)={ns76}
+ v(xarray.xcell10.on_h)={ns77} v(xarray.xcell10.on_n)={ns78}
+ v(xarray.xcell10.xshcal.inb)={ns79} v(xarray.xcell10.xshon.inb)={ns80}
+ v(xarray.xcell11.cal_h)={ns81} v(xarray.xcell11.cal_n)={ns82} v(xarray.xcell11.drain)={ns83}
+ v(xarray.xcell11.mid)={ns84} v(xarray.xcell11.on_h)={ns85} v(xarray.xcell11.on_n)={ns86}
+ v(xarray.xcell11.xshcal.inb)={ns87} v(xarray.xcell11.xshon.inb)={ns88}
+ v(xarray.xcell12.cal_h)={ns89} v(xarray.xcell12.cal_n)={ns90} v(xarray.xcell12.drain)={ns91}
+ v(xarray.xcell12.mid)={ns92} v(xarray.xcell12.on_h)={ns93} v(xarray.xcell12.on_n)={ns94}
+ v(xarray.xcell12.xshcal.inb)={ns95} v(xarray.xcell12.xshon.inb)={ns96}
+ v(xarray.xcell13.cal_h)={ns97} v(xarray.xcell13.cal_n)={ns98} v(xarray.xcell13.drain)={ns99}
+ v(xarray.xcell13.mid)={ns100} v(xarray.xcell13.on_h)={ns101} v(xarray.xcell13.on_n)={ns102}
+ v(xarray.xcell13.xshcal.inb)={ns103} v(xarray.xcell13.xshon.inb)={ns104}
+ v(xarray.xcell14.cal_h)={ns105} v(xarray.xcell14.cal_n)={ns106}
+ v(xarray.xcell14.drain)={ns107} v(xarray.xcell14.mid)={ns108} v(xarray.xcell14.on_h)={ns109}
+ v(xarray.xcell14.on_n)={ns110} v(xarray.xcell14.xshcal.inb)={ns111}
+ v(xarray.xcell14.xshon.inb)={ns112} v(xarray.xcell15.cal_h)={ns113}
+ v(xarray.xcell15.cal_n)={ns114} v(xarray.xcell15.drain)={ns115} v(xarray.xcell15.mid)={ns116}
+ v(xarray.xcell15.on_h)={ns117} v(xarray.xcell15.on_n)={ns118}
+ v(xarray.xcell15.xshcal.inb)={ns119} v(xarray.xcell15.xshon.inb)={ns120}
+ v(xarray.xcell16.drain)={ns121} v(xarray.xcell16.mid)={ns122} v(xarray.xcell2.cal_h)={ns123}
+ v(xarray.xcell2.cal_n)={ns124} v(xarray.xcell2.drain)={ns125} v(xarray.xcell2.mid)={ns126}
+ v(xarray.xcell2.on_h)={ns127} v(xarray.xcell2.on_n)={ns128}
+ v(xarray.xcell2.xshcal.inb)={ns129} v(xarray.xcell2.xshon.inb)={ns130}
+ v(xarray.xcell3.cal_h)={ns131} v(xarray.xcell3.cal_n)={ns132} v(xarray.xcell3.drain)={ns133}
+ v(xarray.xcell3.mid)={ns134} v(xarray.xcell3.on_h)={ns135} v(xarray.xcell3.on_n)={ns136}
+ v(xarray.xcell3.xshcal.inb)={ns137} v(xarray.xcell3.xshon.inb)={ns138}
+ v(xarray.xcell4.cal_h)={ns139} v(xarray.xcell4.cal_n)={ns140} v(xarray.xcell4.drain)={ns141}
+ v(xarray.xcell4.mid)={ns142} v(xarray.xcell4.on_h)={ns143} v(xarray.xcell4.on_n)={ns144}
+ v(xarray.xcell4.xshcal.inb)={ns145} v(xarray.xcell4.xshon.inb)={ns146}
+ v(xarray.xcell5.cal_h)={ns147} v(xarray.xcell5.cal_n)={ns148} v(xarray.xcell5.drain)={ns149}
+ v(xarray.xcell5.mid)={ns150} v(xarray.xcell5.on_h)={ns151} v(xarray.xcell5.on_n)={ns152}
+ v(xarray.xcell5.xshcal.inb)={ns153} v(xarray.xcell5.xshon.inb)={ns154}
+ v(xarray.xcell6.cal_h)={ns155} v(xarray.xcell6.cal_n)={ns156} v(xarray.xcell6.drain)={ns157}
+ v(xarray.xcell6.mid)={ns158} v(xarray.xcell6.on_h)={ns159} v(xarray.xcell6.on_n)={ns160}
+ v(xarray.xcell6.xshcal.inb)={ns161} v(xarray.xcell6.xshon.inb)={ns162}
+ v(xarray.xcell7.cal_h)={ns163} v(xarray.xcell7.cal_n)={ns164} v(xarray.xcell7.drain)={ns165}
+ v(xarray.xcell7.mid)={ns166} v(xarray.xcell7.on_h)={ns167} v(xarray.xcell7.on_n)={ns168}
+ v(xarray.xcell7.xshcal.inb)={ns169} v(xarray.xcell7.xshon.inb)={ns170}
+ v(xarray.xcell8.cal_h)={ns171} v(xarray.xcell8.cal_n)={ns172} v(xarray.xcell8.drain)={ns173}
+ v(xarray.xcell8.mid)={ns174} v(xarray.xcell8.on_h)={ns175} v(xarray.xcell8.on_n)={ns176}
+ v(xarray.xcell8.xshcal.inb)={ns177} v(xarray.xcell8.xshon.inb)={ns178}
+ v(xarray.xcell9.cal_h)={ns179} v(xarray.xcell9.cal_n)={ns180} v(xarray.xcell9.drain)={ns181}
+ v(xarray.xcell9.mid)={ns182} v(xarray.xcell9.on_h)={ns183} v(xarray.xcell9.on_n)={ns184}
+ v(xarray.xcell9.xshcal.inb)={ns185} v(xarray.xcell9.xshon.inb)={ns186}
+ v(xarray.xshdiv15.inb)={ns187} v(xarray.xshdiv16.inb)={ns188} v(xbias.amp_mirror)={ns189}
+ v(xbias.amp_out)={ns190} v(xbias.amp_tail)={ns191} v(xbias.amp_z)={ns192}
+ v(xbias.avdd_lag)={ns193} v(xbias.buf_mirror)={ns194} v(xbias.buf_out)={ns195}
+ v(xbias.buf_tail)={ns196} v(xbias.cm_mirror)={ns197} v(xbias.cm_out)={ns198}
+ v(xbias.cm_tail)={ns199} v(xbias.core_a)={ns200} v(xbias.core_b)={ns201}
+ v(xbias.core_e)={ns202} v(xbias.core_mid)={ns203} v(xbias.core_ok)={ns204}
+ v(xbias.div_boost)={ns205} v(xbias.div_gate)={ns206} v(xbias.div_mid)={ns207}
+ v(xbias.div_ref)={ns208} v(xbias.div_top)={ns209} v(xbias.fast_h)={ns210}
+ v(xbias.fast_n)={ns211} v(xbias.ioff_core)={ns212} v(xbias.ioff_ds)={ns213}
+ v(xbias.ioff_dx)={ns214} v(xbias.ioff_gate)={ns215} v(xbias.ioff_s)={ns216}
+ v(xbias.ioff_x)={ns217} v(xbias.iref_core)={ns218} v(xbias.iref_ds)={ns219}
+ v(xbias.iref_dx)={ns220} v(xbias.iref_gate)={ns221} v(xbias.iref_s)={ns222}
+ v(xbias.iref_x)={ns223} v(xbias.ngate)={ns224} v(xbias.off_h)={ns225}
+ v(xbias.ok_delay)={ns226} v(xbias.ok_h)={ns227} v(xbias.okb_h)={ns228} v(xbias.on_h)={ns229}
+ v(xbias.pgate)={ns230} v(xbias.ptat)={ns231} v(xbias.ptat_cmp)={ns232} v(xbias.ptat_n)={ns233}
+ v(xbias.ptat_ref)={ns234} v(xbias.ptat_tail)={ns235} v(xbias.ramp)={ns236}
+ v(xbias.run)={ns237} v(xbias.run_mid)={ns238} v(xbias.run_mid2)={ns239} v(xbias.run_n)={ns240}
+ v(xbias.sense)={ns241} v(xbias.sense_n)={ns242} v(xbias.steady)={ns243}
+ v(xbias.supply)={ns244} v(xbias.trim_mid)={ns245} v(xbias.trim_s)={ns246}
+ v(xbias.trim_x)={ns247} v(xbias.vbc_src)={ns248} v(xbias.vbp_core)={ns249}
+ v(xbias.vcm_ref)={ns250} v(xbias.vcmc_ref)={ns251} v(xbias.vcn)={ns252}
+ v(xbias.vcn_src)={ns253} v(xbias.xokdown.nb)={ns254} v(xbias.xokdown.nt)={ns255}
+ v(xbias.xshfast.inb)={ns256} v(xbias.xshpd.inb)={ns257} v(xdiv.mid0)={ns258}
+ v(xdiv.mid1)={ns259} v(xdiv.mid2)={ns260} v(xdiv.mid3)={ns261} v(xdiv.mid4)={ns262}
+ v(xdiv.mid5)={ns263} v(xdiv.mid6)={ns264} v(xdiv.mid7)={ns265} v(xdiv.midt)={ns266}
+ v(xdiv.out0)={ns267} v(xdiv.out1)={ns268} v(xdiv.out2)={ns269} v(xdiv.out3)={ns270}
+ v(xdiv.out4)={ns271} v(xdiv.out5)={ns272} v(xdiv.out6)={ns273} v(xdiv.out7)={ns274}
+ v(xdiv.outt)={ns275} v(xdiv.sel0)={ns276} v(xdiv.sel0_n)={ns277} v(xdiv.sel1)={ns278}
+ v(xdiv.sel1_n)={ns279} v(xdiv.sel2)={ns280} v(xdiv.sel2_n)={ns281} v(xdiv.sel3)={ns282}
+ v(xdiv.sel3_n)={ns283} v(xdiv.sel4)={ns284} v(xdiv.sel4_n)={ns285} v(xdiv.sel5)={ns286}
+ v(xdiv.sel5_n)={ns287} v(xdiv.sel6)={ns288} v(xdiv.sel6_n)={ns289} v(xdiv.sel7)={ns290}
+ v(xdiv.sel7_n)={ns291} v(xdiv.xsh0.inb)={ns292} v(xdiv.xsh1.inb)={ns293}
+ v(xdiv.xsh2.inb)={ns294} v(xdiv.xsh3.inb)={ns295} v(xdiv.xsh4.inb)={ns296}
+ v(xdiv.xsh5.inb)={ns297} v(xdiv.xsh6.inb)={ns298} v(xdiv.xsh7.inb)={ns299}
+ v(xiv.xcore.ccn)={ns300} v(xiv.xcore.ccp)={ns301} v(xiv.xcore.gn)={ns302}
+ v(xiv.xcore.gp)={ns303} v(xiv.xcore.mirror)={ns304} v(xiv.xcore.nab)={ns305}
+ v(xiv.xcore.nbias)={ns306} v(xiv.xcore.nmid)={ns307} v(xiv.xcore.off)={ns308}
+ v(xiv.xcore.on)={ns309} v(xiv.xcore.pab)={ns310} v(xiv.xcore.pmid)={ns311}
+ v(xiv.xcore.tail)={ns312} v(xiv.xcore.xshift.inb)={ns313} v(xota.casmid)={ns314}
+ v(xota.first)={ns315} v(xota.narrow)={ns316} v(xota.nbias)={ns317} v(xota.off)={ns318}
+ v(xota.on)={ns319} v(xota.vcas)={ns320} v(xota.xshpd.inb)={ns321} v(xota.zero)={ns322}
.endif
* END OF NODESETS

* TIAN PROBE
vprobe CALG DRIVE dc 0 ac 0
iprobe 0 CALG dc 0 ac 0

.control
* OPERATING POINT
* Newton fails from a cold start, and gmin stepping, with every node loaded, pulls CALG low and
* follows a branch on which the cell current drags CAL and VCMC above the OTA's input range. That
* branch ends near 13 nS, far from the solution (doc/notes/pm-operating-point.md). The PRESET state
* has no such branch and converges by gmin stepping, so its operating point starts Newton for
* every mode, as the sequencer enters the burst from PRESET. Nets that a mode switches get no
* nodeset. The transient operating point is switched off, so a mode that does not converge prints no
* figure.
optran 1 1 1 0 1u 0
let dvdd_v = @vhigh[dc]
alter @vwide[dc] = $&dvdd_v
alter @vpreset[dc] = $&dvdd_v
foreach cell 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  alter @rkeep{$cell}[resistance] = 1e15
end
set before = $curplot
op
set after = $curplot
strcmp failed $after $before
if $failed = 0
  echo no operating point in the PRESET state
  quit
end
let index = 0
* NODESET NETS
foreach net bias_ok cal cal1 cal10 cal11 cal12 cal13 cal14 cal15 cal2 cal3 cal4 cal5 cal6 cal7
+ cal8 cal9 calg d0 d1 d2 d3 d4 d5 d6 d7 div div15 div16 drive fast ib_iv ib_ota on1 on10 on11
+ on12 on13 on14 on15 on2 on3 on4 on5 on6 on7 on8 on9 out pd_n s trk0 vbc vbp vcm vcmc vdivg
+ vtrim0 xarray.div15_h xarray.div15_n xarray.div16_h xarray.div16_n xarray.xcell0.drain
+ xarray.xcell0.mid xarray.xcell1.cal_h xarray.xcell1.cal_n xarray.xcell1.drain
+ xarray.xcell1.mid xarray.xcell1.on_h xarray.xcell1.on_n xarray.xcell1.xshcal.inb
+ xarray.xcell1.xshon.inb xarray.xcell10.cal_h xarray.xcell10.cal_n xarray.xcell10.drain
+ xarray.xcell10.mid xarray.xcell10.on_h xarray.xcell10.on_n xarray.xcell10.xshcal.inb
+ xarray.xcell10.xshon.inb xarray.xcell11.cal_h xarray.xcell11.cal_n xarray.xcell11.drain
+ xarray.xcell11.mid xarray.xcell11.on_h xarray.xcell11.on_n xarray.xcell11.xshcal.inb
+ xarray.xcell11.xshon.inb xarray.xcell12.cal_h xarray.xcell12.cal_n xarray.xcell12.drain
+ xarray.xcell12.mid xarray.xcell12.on_h xarray.xcell12.on_n xarray.xcell12.xshcal.inb
+ xarray.xcell12.xshon.inb xarray.xcell13.cal_h xarray.xcell13.cal_n xarray.xcell13.drain
+ xarray.xcell13.mid xarray.xcell13.on_h xarray.xcell13.on_n xarray.xcell13.xshcal.inb
+ xarray.xcell13.xshon.inb xarray.xcell14.cal_h xarray.xcell14.cal_n xarray.xcell14.drain
+ xarray.xcell14.mid xarray.xcell14.on_h xarray.xcell14.on_n xarray.xcell14.xshcal.inb
+ xarray.xcell14.xshon.inb xarray.xcell15.cal_h xarray.xcell15.cal_n xarray.xcell15.drain
+ xarray.xcell15.mid xarray.xcell15.on_h xarray.xcell15.on_n xarray.xcell15.xshcal.inb
+ xarray.xcell15.xshon.inb xarray.xcell16.drain xarray.xcell16.mid xarray.xcell2.cal_h
+ xarray.xcell2.cal_n xarray.xcell2.drain xarray.xcell2.mid xarray.xcell2.on_h
+ xarray.xcell2.on_n xarray.xcell2.xshcal.inb xarray.xcell2.xshon.inb xarray.xcell3.cal_h
+ xarray.xcell3.cal_n xarray.xcell3.drain xarray.xcell3.mid xarray.xcell3.on_h
+ xarray.xcell3.on_n xarray.xcell3.xshcal.inb xarray.xcell3.xshon.inb xarray.xcell4.cal_h
+ xarray.xcell4.cal_n xarray.xcell4.drain xarray.xcell4.mid xarray.xcell4.on_h
+ xarray.xcell4.on_n xarray.xcell4.xshcal.inb xarray.xcell4.xshon.inb xarray.xcell5.cal_h
+ xarray.xcell5.cal_n xarray.xcell5.drain xarray.xcell5.mid xarray.xcell5.on_h
+ xarray.xcell5.on_n xarray.xcell5.xshcal.inb xarray.xcell5.xshon.inb xarray.xcell6.cal_h
+ xarray.xcell6.cal_n xarray.xcell6.drain xarray.xcell6.mid xarray.xcell6.on_h
+ xarray.xcell6.on_n xarray.xcell6.xshcal.inb xarray.xcell6.xshon.inb xarray.xcell7.cal_h
+ xarray.xcell7.cal_n xarray.xcell7.drain xarray.xcell7.mid xarray.xcell7.on_h
+ xarray.xcell7.on_n xarray.xcell7.xshcal.inb xarray.xcell7.xshon.inb xarray.xcell8.cal_h
+ xarray.xcell8.cal_n xarray.xcell8.drain xarray.xcell8.mid xarray.xcell8.on_h
+ xarray.xcell8.on_n xarray.xcell8.xshcal.inb xarray.xcell8.xshon.inb xarray.xcell9.cal_h
+ xarray.xcell9.cal_n xarray.xcell9.drain xarray.xcell9.mid xarray.xcell9.on_h
+ xarray.xcell9.on_n xarray.xcell9.xshcal.inb xarray.xcell9.xshon.inb xarray.xshdiv15.inb
+ xarray.xshdiv16.inb xbias.amp_mirror xbias.amp_out xbias.amp_tail xbias.amp_z xbias.avdd_lag
+ xbias.buf_mirror xbias.buf_out xbias.buf_tail xbias.cm_mirror xbias.cm_out xbias.cm_tail
+ xbias.core_a xbias.core_b xbias.core_e xbias.core_mid xbias.core_ok xbias.div_boost
+ xbias.div_gate xbias.div_mid xbias.div_ref xbias.div_top xbias.fast_h xbias.fast_n
+ xbias.ioff_core xbias.ioff_ds xbias.ioff_dx xbias.ioff_gate xbias.ioff_s xbias.ioff_x
+ xbias.iref_core xbias.iref_ds xbias.iref_dx xbias.iref_gate xbias.iref_s xbias.iref_x
+ xbias.ngate xbias.off_h xbias.ok_delay xbias.ok_h xbias.okb_h xbias.on_h xbias.pgate
+ xbias.ptat xbias.ptat_cmp xbias.ptat_n xbias.ptat_ref xbias.ptat_tail xbias.ramp xbias.run
+ xbias.run_mid xbias.run_mid2 xbias.run_n xbias.sense xbias.sense_n xbias.steady xbias.supply
+ xbias.trim_mid xbias.trim_s xbias.trim_x xbias.vbc_src xbias.vbp_core xbias.vcm_ref
+ xbias.vcmc_ref xbias.vcn xbias.vcn_src xbias.xokdown.nb xbias.xokdown.nt xbias.xshfast.inb
+ xbias.xshpd.inb xdiv.mid0 xdiv.mid1 xdiv.mid2 xdiv.mid3 xdiv.mid4 xdiv.mid5 xdiv.mid6
+ xdiv.mid7 xdiv.midt xdiv.out0 xdiv.out1 xdiv.out2 xdiv.out3 xdiv.out4 xdiv.out5 xdiv.out6
+ xdiv.out7 xdiv.outt xdiv.sel0 xdiv.sel0_n xdiv.sel1 xdiv.sel1_n xdiv.sel2 xdiv.sel2_n
+ xdiv.sel3 xdiv.sel3_n xdiv.sel4 xdiv.sel4_n xdiv.sel5 xdiv.sel5_n xdiv.sel6 xdiv.sel6_n
+ xdiv.sel7 xdiv.sel7_n xdiv.xsh0.inb xdiv.xsh1.inb xdiv.xsh2.inb xdiv.xsh3.inb xdiv.xsh4.inb
+ xdiv.xsh5.inb xdiv.xsh6.inb xdiv.xsh7.inb xiv.xcore.ccn xiv.xcore.ccp xiv.xcore.gn
+ xiv.xcore.gp xiv.xcore.mirror xiv.xcore.nab xiv.xcore.nbias xiv.xcore.nmid xiv.xcore.off
+ xiv.xcore.on xiv.xcore.pab xiv.xcore.pmid xiv.xcore.tail xiv.xcore.xshift.inb xota.casmid
+ xota.first xota.narrow xota.nbias xota.off xota.on xota.vcas xota.xshpd.inb xota.zero
* END OF NODESET NETS
  let index = index + 1
  let value = v($net)
  alterparam ns$&index = $&value
end
alterparam ns_on = 1
reset

* Vectors made here live in the constant plot, which every later plot sees.
setplot const
let dvdd_v = @vhigh[dc]
let pm_worst = 360
let found = 1
foreach mode burst rotate preset
  let wide = dvdd_v
  let slot = dvdd_v
  let preset = 0
  strcmp rotate $mode rotate
  strcmp preset $mode preset
  if $rotate = 0
    let wide = 0
  end
  if $preset = 0
    let slot = 0
    let preset = dvdd_v
  end
  alter @vwide[dc] = $&wide
  alter @vslot[dc] = $&slot
  alter @vpreset[dc] = $&preset
  let keeper = 1e9
  if $preset = 0
    let keeper = 1e15
  end
  foreach cell 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    alter @rkeep{$cell}[resistance] = $&keeper
  end

  * voltage injection
  * An analysis whose operating point fails makes no plot, and the vectors would then come from
  * the last one.
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  set before = $curplot
  ac dec 20 10 1g
  strcmp failed $curplot $before
  if $failed = 0
    echo no operating point in $mode mode
    let found = 0
  else
    let tv = -v(drive)/v(calg)
    set vplot = $curplot

    * operating point check
    * The unit mirror of the VCM leg carries I_B, 2.5 uA in the true state and about 1 uA in the
    * false one.
    let unit = @n.xbias.xvcmp.nsg13_hv_pmos[ids]
    if abs(unit - 2.5e-6) > 0.5e-6
      echo bias core off its operating point in $mode mode
      let found = 0
    end

    * current injection
    alter @vprobe[acmag] = 0
    alter @iprobe[acmag] = 1
    ac dec 20 10 1g
    strcmp failed $curplot $vplot
    if $failed = 0
      echo no operating point in $mode mode
      let found = 0
    else
      let ip = i(vprobe)
      let ti = ip/(1-ip)
      let tv = {$vplot}.tv
      let t = (tv*ti-1)/(tv+ti+2)
      let tdb = db(t)
      let tph = 180/pi*cph(t)

      * A failed meas keeps its old value and prints nothing, so each result starts from a
      * mark that no loop gives.
      let fc_{$mode}_hz = -1
      meas ac fc_{$mode}_hz when tdb=0
      let fc = fc_{$mode}_hz
      if fc > 0
        let margin = 180 + tph
        let pm_{$mode}_deg = -1e9
        meas ac pm_{$mode}_deg find margin at=$&fc
        let pm = pm_{$mode}_deg
        if pm > -1e8
          if pm < pm_worst
            let pm_worst = pm
          end
        else
          let found = 0
        end
      else
        let found = 0
      end
      meas ac loop_gain_{$mode}_db find tdb at=10
    end
  end
end
if found
  echo pm_deg = $&pm_worst
end
.endc
.end
