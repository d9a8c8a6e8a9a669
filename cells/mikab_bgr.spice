* Mikab reference: enable qualifier, lock-out, start-up, core, OTA1 and ready
.subckt mikab_bgr vdda vssa en enq enb vbg nbias vpg vng ready

xqualifier vdda vssa en uvb enf enq enb mikab_qualifier
xuvlo vdda vssa enf uvb mikab_uvlo
xstartup vdda vssa enb pg nbias vpg vng mikab_startup
xcore vdda vssa pg vbg tb nbias mikab_core
xota1 vdda vssa enq enb tb vbg pg nbias mikab_ota
xready vdda vssa enb pg ready mikab_ready

.ends mikab_bgr
