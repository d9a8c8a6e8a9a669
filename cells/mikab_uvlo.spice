* Mikab under-voltage lock-out
.subckt mikab_uvlo vdda vssa enf uvb

* enable inverter
xenp enb enf vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 logic
xenn enb enf vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 logic

* bias current
* A 64 um pfet with its gates at vssa, so the bias grows as (vdda - VT)^2, about 55 nA at
* the trip and 170 nA at 1.8 V. The switch keeps enb free of the stack's gate charge, which
* held enb up on a 1 us supply ramp and delayed the lock-out.
xbs btop enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch, nothing flows with enf low
xb1 b1 vssa btop vdda sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one of four, W/L of 1/150 in all
xb2 b2 vssa b1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xb1
xb3 b3 vssa b2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xb1
xb4 nb vssa b3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xb1

* nb diode
xnd1 nb nb nd vssa sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two in series, strong inversion lifts nb to about 0.75 V at the trip
xnd2 nd nb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xnd1

* headroom replica
* The reference fails when pg, one VSG of MP below vdda, comes down to the 0.2 V or so that
* OTA1's sink needs. xrep is MP's kind of pfet as a diode, so g sits one VSG below vdda, and
* the floor is nb less one VGS of xsense, about 0.3 V. g under the floor is a supply under
* the trip. The floor is a strongly inverted nfet VGS less a weakly inverted lvt one, so it
* rises with temperature against the fall of the pfet's VSG, and the trip moves by about 90 mV
* from -20 to 85 C and by under 30 mV with the process.
xrep g g vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=16 for a VT like MP's, W sets the trip
xsink g nb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ twice the bias through the replica

* floor comparator
* s is high at good supply. xsense conducts once g drops under the floor and pulls s down
* against a small copy of the replica's current.
xsense s nb g vssa sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ lvt in weak inversion, W centres the trip at 1.42 V
xpull s g vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow, so two thirds of the replica's current at the trip

* hysteresis
* A third more pull-up while uvb is low, about 60 mV between the trips.
xhsw hb uvb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
xh1 h1 g hb vdda sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ three in series, a third of xpull
xh2 h2 g h1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xh1
xh3 s g h2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xh1

* nb coupling to vdda
* g follows a fast supply step one for one through the replica's gate, while nb stood still,
* so a sag with 1 us edges tripped 140 mV above the slow trip. This pfet, gate at nb and
* channel at vdda, lets nb follow a part of the step and brings the two trips within 60 mV.
* It also lifts nb during a fast supply ramp, which releases uvb sooner.
xnbc vdda nb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.34 pF, near nb's own capacitance to vssa

* start state
* s is held at vdda while enf is low, and g floats up to within a VT of vdda, so the
* comparator starts on the good side when enf rises. xsense cannot conduct before g has
* come down to its final level, and that level is above the floor at good supply.
xsreset s enf vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 for low leakage
xnbreset nb enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ empties xnbc, whose charge would otherwise leak out through the diode for a millisecond

* output
* The pull-up is lvt so that uvb follows a supply ramp from about 1 V, and its gate is small
* because it lifts s through its gate capacitance on such a ramp. The pull-down is wide for the
* opposite reason, it holds s down.
xdown uvb s vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ W for capacitance on s
xup uvb s up vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt for low supply, smallest gate
xenable up enb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=1 holds the leakage of the pair to about 1 nA at ff_hot

.ends mikab_uvlo
