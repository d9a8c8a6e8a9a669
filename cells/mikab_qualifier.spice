* Mikab enable qualifier: glitch filter, off-state latch and restart timer
.subckt mikab_qualifier vdda vssa en uvb enf enq enb

* pin inverter
xinp enx en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xinn enx en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 logic

* glitch filter
* filt is pulled up hard while en is high and let down slowly while it is low, so a
* low pulse must last about 20 ns to reach the inverter's threshold.
xfup filt enx vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ recharges filt within a few ns of en rising
xfdn filt enx vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ starved, about 6 uA
xfcap vssa filt vssa vssa sky130_fd_pr__nfet_01v8 w=2.8 l=2.8 ad=0.81 as=0.81 pd=6.18 ps=6.18 $ filter capacitor, stays inverted down to the threshold
xfbp filtb filt vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xfbn filtb filt vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 logic
* enf falls only once the latch has set, so a pulse just short of the filter width
* leaves it alone. It stays high through the off time and while uvb is high, which
* keeps the lock-out powered.
xefp enf filtb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xefq enf enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xefn1 enf filtb ef vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stack of two
xefn2 ef enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stack of two

* off-state latch
* enq is the NOR of filtb, uvb and keep, and keep is the NOR of enq and the timer.
xqp1 q1 uvb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, drives enq's wire
xqp2 q2 keep q1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xqp1
xqp3 enq filtb q2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ last to switch when en rises, so next to the output
xqn1 enq uvb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pulls enq down ahead of enb
xqn2 enq keep vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only holds
xqn3 enq filtb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pulls enq down ahead of enb
xkp1 k1 enq vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xkp2 keep timer k1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xkn1 keep enq vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 logic
xkn2 keep timer vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, raises the timer threshold and stretches the time by a tenth

* restart timer
* We pull t2 down with the timer, so the long device rests with no channel. A node left
* floating beside it decays for tens of us and draws about 1 nA from the well, and a
* channel resting at vdda dumps enough charge into the timer at the start to halve the time.
xtp1 t1 uvb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
xtp2 t2 enq t1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
xtp3 timer vssa t2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ starved, about 0.9 uA at ff_hot, L=18 because the ss card gives pclm < 0 at L=20
xtn1 timer uvb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset
xtn2 timer enq vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset
xtn3 t2 enq vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ empties the long device
xtcap vssa timer vssa vssa sky130_fd_pr__nfet_01v8 w=8.5 l=8.5 ad=2.47 as=2.47 pd=17.58 ps=17.58 $ timer capacitor, 0.43 us at ff_hot

* complement
xebp enb enq vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives ten clamp gates and the wire
xebn enb enq vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic

.ends mikab_qualifier
