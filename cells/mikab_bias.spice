* Mikab bias and reference, top level
.subckt mikab_bias vdda vssa en trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0 isnk1 ready

* reference: enable qualifier, lock-out, start-up, core, OTA1 and ready
xbgr vdda vssa en enq enb vbg nbias vpg vng ready mikab_bgr

* voltage-to-current converter
xvi vdda vssa enq enb trim4 trim3 trim2 trim1 trim0 vbg nbias vpg vpc mikab_vi

* output mirrors
xmirror vdda vssa enq enb nbias vpg vng vpc vnc isrc0 isrc1 isnk0 isnk1 mikab_mirror

* wire estimates
Cw_vbg vbg vssa 30f $ vbg runs from the core to OTA2, about 300 um of metal 1
Cw_nbias nbias vssa 30f $ nbias feeds both OTAs and the mirror bias, about 300 um
Cw_enq enq vssa 30f $ enq reaches the OTA and mirror clamps
Cw_enb enb vssa 30f $ enb reaches every block's clamps

.ends mikab_bias
