* Mikab enable qualifier: glitch filter, off-state latch and restart timer
.subckt mikab_qualifier vdda vssa en uvb enf enq enb

* pin inverter
xinp enx en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xinn enx en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 logic

* glitch filter
* filt is pulled up hard while en is high and let down slowly while it is low, so a
* low pulse must last about 20 ns to reach the inverter's threshold.
xfup filt enx vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ recharges filt within a few ns of en rising
xfdn filt enx vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ starved, sets about 20 ns with the Schmitt's lower threshold
xfcap vssa filt vssa vssa sky130_fd_pr__nfet_01v8 w=2.8 l=2.8 ad=0.81 as=0.81 pd=6.18 ps=6.18 $ filter capacitor, stays inverted down to the threshold
* Schmitt trigger
* filt can stop just short of the threshold when en comes back; a plain inverter then gave a
* runt on filtb that pulled enq half down without setting the latch, and the outputs moved
* by 1%. With the hysteresis filtb either stays low or switches fully.
xfbp1 fbp filt vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xfbp2 filtb filt fbp vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xfbpf fbp filtb vssa vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback, lowers the falling threshold
xfbn1 fbn filt vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 logic
xfbn2 filtb filt fbn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 logic
xfbnf fbn filtb vdda vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback, raises the rising threshold
* enf falls only once the latch has set, so a pulse just short of the filter width
* leaves it alone. It stays high through the off time and while uvb is high, which
* keeps the lock-out powered.
xefp enf filtb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xefq enf enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xefn1 enf filtb ef vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stack of two
xefn2 ef enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stack of two

* off-state latch
* The latch is the NOR of filtb, uvb and keep on a light node, enl, and keep is the NOR of enl
* and the timer. With enq itself as the latch node, its wire slowed the loop enough that a
* short filtb pulse pulled enq half down and let it go.
xqp1 q1 uvb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stack of three
xqp2 q2 keep q1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xqp1
xqp3 enl filtb q2 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ last to switch when en rises, so next to the output
xqn1 enl uvb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 logic
xqn2 enl keep vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 logic
xqn3 enl filtb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 logic
xkp1 k1 enl vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xkp2 keep timer k1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xkn1 keep enl vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 logic
xkn2 keep timer vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, raises the timer threshold and stretches the time by a tenth

* enq buffer
xlbp enlb enl vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xlbn enlb enl vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 logic
xqbp enq enlb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives enq's wire and three clamp gates
xqbn enq enlb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pulls enq down ahead of enb

* restart timer
* We pull t2 down with the timer, so the long device rests with no channel. A node left
* floating beside it decays for tens of us and draws about 1 nA from the well, and a
* channel resting at vdda dumps enough charge into the timer at the start to halve the time.
xtp1 t1 uvb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
xtp2 t2 enl t1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
xtp3 timer vssa t2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ starved, about 0.9 uA at ff_hot, L=18 because the ss card gives pclm < 0 at L=20
xtn1 timer uvb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset
xtn2 timer enl vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset
xtn3 t2 enl vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ empties the long device
xtcap vssa timer vssa vssa sky130_fd_pr__nfet_01v8 w=7.4 l=7.4 ad=2.15 as=2.15 pd=15.38 ps=15.38 $ timer capacitor, at least 0.3 us at ff_hot and about 0.5 us at ss_cold

* complement
xebp enb enq vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives ten clamp gates and the wire
xebn enb enq vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic

.ends mikab_qualifier
