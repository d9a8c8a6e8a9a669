* Mikab reference: start-up, core and OTA1
.subckt mikab_bgr vdda vssa en enb vbg nbias vpg vng

xstartup vdda vssa en enb pg nbias vpg vng mikab_startup
xcore vdda vssa pg vbg tb nbias mikab_core
xota1 vdda vssa en enb tb vbg pg nbias mikab_ota

* wire estimate
Cw_pg pg vssa 20f $ pg reaches MP1 to MP3, OTA1 and the start-up, about 200 um

.ends mikab_bgr
