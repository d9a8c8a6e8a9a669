* Mikab voltage-to-current converter
.subckt mikab_vi vdda vssa en enb trim4 trim3 trim2 trim1 trim0 vbg nbias vpg vpc

* OTA2
* The loop factor from vpg to vr is about 10, so OTA2 gets a small Miller capacitor (35 um square,
* 2.5 pF) behind heavy degeneration, and a 44k nulling resistor that puts the zero near the vpg pole.
* Crossover is 1.25 to 2.0 MHz with about 93 degrees over the corners.
* The second stage runs 9 uA, not 6, because at 6 its sink left vpg slewing at about 0.3 V/us
* after a restart, and vpg overshot its level by 15 mV (outputs at 119% of I0).
* Its sink's low-pass is short (rs_l=4, cs_w=4), so the sink follows nbias during the wake;
* OTA1's longer one cuts the supply-dip spike but costs 0.6 us of wake-up at ss_cold.
xota2 vdda vssa en enb vr vbg vpg nbias mikab_ota i2=9 rdeg_l=100 cc_w=35 cc_l=35 rz_l=43 rs_l=4 cs_w=4

* pass device and cascode
xmpv pass vpg vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one mirror unit, master of the bank
xmpvc vr vpc pass vdda sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same cascode as the outputs, so VDS of MPV matches theirs

* Rvi fixed part
* Four parallel 836k strings give 158 um2 of body, which keeps this part near 0.35% sigma
* with the 0.35 um wide device.
xrfix0 vr t4 vssa sky130_fd_pr__res_xhigh_po_0p35 l=113.2 $ 0.75 Rnom as four strings for matching
xrfix1 vr t4 vssa sky130_fd_pr__res_xhigh_po_0p35 l=113.2 $ 0.75 Rnom as four strings for matching
xrfix2 vr t4 vssa sky130_fd_pr__res_xhigh_po_0p35 l=113.2 $ 0.75 Rnom as four strings for matching
xrfix3 vr t4 vssa sky130_fd_pr__res_xhigh_po_0p35 l=113.2 $ 0.75 Rnom as four strings for matching

* trim ladder
* Every segment is built from one 11k unit (2 LSB) so the binary weights
* track, head resistance included. The LSB sits at vssa so its switch has
* the full gate drive.
xr4a t4 s4a vssa sky130_fd_pr__res_xhigh_po_0p35 l=1.52 $ 16 LSB, unit 1 of 8
xr4b s4a s4b vssa sky130_fd_pr__res_xhigh_po_0p35 l=1.52 $ 16 LSB, unit 2 of 8
xr4c s4b s4c vssa sky130_fd_pr__res_xhigh_po_0p35 l=1.52 $ 16 LSB, unit 3 of 8
xr4d s4c s4d vssa sky130_fd_pr__res_xhigh_po_0p35 l=1.52 $ 16 LSB, unit 4 of 8
xr4e s4d s4e vssa sky130_fd_pr__res_xhigh_po_0p35 l=1.52 $ 16 LSB, unit 5 of 8
xr4f s4e s4f vssa sky130_fd_pr__res_xhigh_po_0p35 l=1.52 $ 16 LSB, unit 6 of 8
xr4g s4f s4g vssa sky130_fd_pr__res_xhigh_po_0p35 l=1.52 $ 16 LSB, unit 7 of 8
xr4h s4g t3 vssa sky130_fd_pr__res_xhigh_po_0p35 l=1.52 $ 16 LSB, unit 8 of 8
xr3a t3 s3a vssa sky130_fd_pr__res_xhigh_po_0p35 l=1.52 $ 8 LSB, unit 1 of 4
xr3b s3a s3b vssa sky130_fd_pr__res_xhigh_po_0p35 l=1.52 $ 8 LSB, unit 2 of 4
xr3c s3b s3c vssa sky130_fd_pr__res_xhigh_po_0p35 l=1.52 $ 8 LSB, unit 3 of 4
xr3d s3c t2 vssa sky130_fd_pr__res_xhigh_po_0p35 l=1.52 $ 8 LSB, unit 4 of 4
xr2a t2 s2a vssa sky130_fd_pr__res_xhigh_po_0p35 l=1.52 $ 4 LSB, unit 1 of 2
xr2b s2a t1 vssa sky130_fd_pr__res_xhigh_po_0p35 l=1.52 $ 4 LSB, unit 2 of 2
xr1a t1 t0 vssa sky130_fd_pr__res_xhigh_po_0p35 l=1.52 $ 2 LSB, one unit
xr0a t0 vssa vssa sky130_fd_pr__res_xhigh_po_0p35 l=1.52 $ 1 LSB, two units in parallel
xr0b t0 vssa vssa sky130_fd_pr__res_xhigh_po_0p35 l=1.52 $ 1 LSB, two units in parallel

* trim switches
xsw4 t4 trim4 t3 vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ on-resistance well under the 5k LSB with its source 0.4 V up
xsw3 t3 trim3 t2 vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ on-resistance well under the 5k LSB
xsw2 t2 trim2 t1 vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ on-resistance well under the 5k LSB
xsw1 t1 trim1 t0 vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ on-resistance well under the 5k LSB
xsw0 t0 trim0 vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ on-resistance well under the 5k LSB

.ends mikab_vi
