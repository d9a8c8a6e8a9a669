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
* rises with temperature against the fall of the pfet's VSG, and the trip moves by under 70 mV
* from -20 to 85 C and by about 25 mV with the process.
* After a fast supply ramp g starts near vdda and only xsink brings it down, so the pfet gates
* on g are kept small. A W=2 L=16 replica held uvb high for 1 us after a 1 us ramp at ss_cold.
xrep g g vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=8 for a small gate, VT 30 to 50 mV under MP's at every corner, L sets the trip
xsink g nb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ twice the bias through the replica

* floor comparator
* s is high at good supply. xsense conducts once g drops under the floor and pulls s down
* against a small copy of the replica's current.
xsense s nb g vssa sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ lvt in weak inversion, W centres the trip
xpull s g vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=16 for a small copy of the replica's current

* hysteresis
* A third more sense current while uvb is high, about 45 mV between the trips. It is switched
* on the nfet side to keep the extra gate area off g.
xhyst h nb g vssa sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ a third of xsense
xhsw s uvb h vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch

* nb coupling
* The bias alone charges nb far too slowly for a 1 us supply ramp, and with nb low xsink cannot
* bring g down. Two gate capacitors lift nb during the ramp: xnbc from vdda and xlift from
* uvb, which follows vdda from about 1 V. xlift is an nfet with uvb on its gate, so it couples
* only while uvb is high. At good supply it is off, and a sag pulls nb down through xnbc alone,
* little enough that g still falls under the floor close to the slow trip. When uvb rises on
* a trip, xlift lifts the floor and speeds the decision. When uvb falls on release, it pulls
* nb down by about 0.3 V for a microsecond. That holds the comparator on the good side, and a
* sag within that microsecond trips late.
xnbc vdda nb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=10 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ more trips late in a sag, less releases late after a ramp
xlift nb uvb nb vssa sky130_fd_pr__nfet_01v8 w=3 l=10 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 0.25 pF while uvb is high, W against the load on uvb

* start state
* s is held at vdda while enf is low, and g floats up to within a VT of vdda, so the
* comparator starts on the good side when enf rises. xsense cannot conduct before g has
* come down to its final level, and that level is above the floor at good supply.
xsreset s enf vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 for low leakage
xnbreset nb enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ empties xnbc and xlift, whose charge would otherwise leak out through the diode for a millisecond

* output
* The pull-up is lvt so that uvb follows a supply ramp from about 1 V, and its gate is small
* because it lifts s through its gate capacitance on such a ramp. The pull-down is wide for the
* opposite reason, it holds s down.
xdown uvb s vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ W for capacitance on s
xup uvb s up vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt for low supply, smallest gate
xenable up enb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=1 holds the leakage of the pair to about 1 nA at ff_hot

.ends mikab_uvlo
