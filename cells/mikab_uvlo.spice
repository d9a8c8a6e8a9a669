* Mikab under-voltage lock-out (placeholder: never trips)
.subckt mikab_uvlo vdda vssa enf uvb
xpark uvb vdda vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends mikab_uvlo
