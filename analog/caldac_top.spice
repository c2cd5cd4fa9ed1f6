.subckt caldac_top AVDD DVDD VSS OUT bias_ok pd_n fast preset wide
+ d0 d1 d2 d3 d4 d5 d6 d7
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 cal16 
+ div15 div16
+ trk0 trk1 trk2 trk3 trk4 trk5 trk6 trk7 trk8 trk9 trk10 trk11 trk12 trk13 trk14 trk15 trk16 

* BIAS
xbias AVDD DVDD VSS pd_n fast bias_ok VBP VBC VCM VCMC VTRIM0 VDIVG CAL S IB_OTA IB_IV caldac_bias

* CELL ARRAY AND DIVIDER
xarray AVDD DVDD VSS VBP VBC CALG S CAL DIV
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 cal16 
+ div15 div16
+ trk0 trk1 trk2 trk3 trk4 trk5 trk6 trk7 trk8 trk9 trk10 trk11 trk12 trk13 trk14 trk15 trk16 
+ caldac_array
xdiv AVDD DVDD VSS VDIVG DIV S d0 d1 d2 d3 d4 d5 d6 d7 caldac_div

* CALIBRATION LOOP
xota AVDD DVDD VSS pd_n preset wide IB_OTA CAL VCMC VTRIM0 CALG caldac_calota

* OUTPUT STAGE
xiv AVDD DVDD VSS pd_n IB_IV VCM S OUT caldac_iv

.ends caldac_top
