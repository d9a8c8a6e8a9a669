* Mikab ready flag, timed by a copy of I0
.subckt mikab_ready vdda vssa enb pg ready

* timing current
* We never switch the copy or pull its drain to a rail, because its channel charge would land on
* pg and push the outputs out of their 1% band again (about 1% at tt when the ramp was snapped up).
* The copy charges the ramp all the way to vdda at its own pace instead.
xcopy ramp pg vdda vdda sky130_fd_pr__pfet_01v8 w=0.6 l=12 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ about I0/14 from 7 um2 of gate on pg, wide enough to track I0 over the corners (at W=0.42 it runs 37% high at ss_cold)

* timing capacitor
xcap vssa ramp vssa vssa sky130_fd_pr__nfet_01v8 w=5.4 l=10 ad=1.57 as=1.57 pd=11.58 ps=11.58 $ ready 4.0 us after enq at ss_cold on the extraction, so under 5 us after en with the 0.5 us restart timer ahead of it
xclear ramp enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 logic

* threshold
xwaitn waiting ramp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ trips near 0.65 V, just above VT, which moves with the capacitor's own VT
xwaitp rise ramp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, and weaker as the ramp rises, which holds the current before the snap to about 0.5 uA
xwaitc waiting done rise vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cut once done rises, so nothing flows after the snap

* latch
xdonep done waiting vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ loses to xdoner
xdonen done waiting vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so done rises while waiting is still near 1 V
xdoner done enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 logic

* output gate
xorp1 mid waiting vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so ready waits for the latch to snap
xorp2 ready enb mid vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xorn1 ready waiting vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 logic
xorn2 ready enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 logic

.ends mikab_ready
