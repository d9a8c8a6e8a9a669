* Mikab reference: start-up, core and OTA1
.subckt mikab_bgr vdda vssa en enb vbg nbias vpg vng

xstartup vdda vssa en enb pg nbias vpg vng mikab_startup
xcore vdda vssa pg vbg tb nbias mikab_core
xota1 vdda vssa en enb tb vbg pg nbias mikab_ota

.ends mikab_bgr
