* Mikab bias and reference, top level
.subckt mikab_bias vdda vssa en trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0 isnk1

* reference: start-up, core, OTA1
xbgr vdda vssa en enb vbg nbias vpg vng mikab_bgr

* voltage-to-current converter
xvi vdda vssa en enb trim4 trim3 trim2 trim1 trim0 vbg nbias vpg vpc mikab_vi

* output mirrors
xmirror vdda vssa en enb nbias vpg vng vpc vnc isrc0 isrc1 isnk0 isnk1 mikab_mirror

* wire estimates
Cw_vbg vbg vssa 30f $ vbg runs from the core to OTA2, about 300 um of metal 1
Cw_nbias nbias vssa 30f $ nbias feeds both OTAs and the mirror bias, about 300 um
Cw_enb enb vssa 30f $ enb reaches every block's clamps

.ends mikab_bias
