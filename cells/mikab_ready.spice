* Mikab ready flag (placeholder: follows the qualified enable, no delay)
.subckt mikab_ready vdda vssa enb pg ready
xrp ready enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrn ready enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends mikab_ready
