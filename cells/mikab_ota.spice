* Mikab two-stage Miller OTA, used as OTA1 (core loop) and OTA2 (converter loop)
* Defaults are OTA1's. OTA2 is placed with i2=9 rdeg_l=100 cc_w=35 cc_l=35 rz_l=43 rs_l=4 cs_w=4.
.subckt mikab_ota vdda vssa en enb inp inn out nbias i2=3 rdeg_l=10 cc_w=15 cc_l=15 rz_l=72 rs_l=34 cs_w=20

* split tail, 1 uA a side
* Each side is a 3x3 array of the W=2 L=3 unit: the W/L of one unit at nine times the area.
* Degeneration turns tail mismatch into input offset, so the extra area is worth it.
xt1a s1 nbias t1a vssa sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W=2 L=3 unit, 1 uA a side from nbias at 2 um per uA
xt1b t1a nbias t1b vssa sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 3x3 tail array
xt1c t1b nbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 3x3 tail array
xt1d s1 nbias t1d vssa sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 3x3 tail array
xt1e t1d nbias t1e vssa sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 3x3 tail array
xt1f t1e nbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 3x3 tail array
xt1g s1 nbias t1g vssa sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 3x3 tail array
xt1h t1g nbias t1h vssa sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 3x3 tail array
xt1i t1h nbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 3x3 tail array
xt2a s2 nbias t2a vssa sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W=2 L=3 unit, 1 uA a side from nbias at 2 um per uA
xt2b t2a nbias t2b vssa sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 3x3 tail array
xt2c t2b nbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 3x3 tail array
xt2d s2 nbias t2d vssa sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 3x3 tail array
xt2e t2d nbias t2e vssa sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 3x3 tail array
xt2f t2e nbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 3x3 tail array
xt2g s2 nbias t2g vssa sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 3x3 tail array
xt2h t2g nbias t2h vssa sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 3x3 tail array
xt2i t2h nbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 3x3 tail array

* input pair
* lvt and weak inversion, so the tail keeps its headroom at 0.7 V in
xin1 x inp s1 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L of 4 keeps the pair in weak inversion, lvt for headroom at 0.7 V in
xin2 d1 inn s2 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L of 4 keeps the pair in weak inversion, lvt for headroom at 0.7 V in

* source degeneration
* The resistor joins the two tails and carries no bias current, so it costs no headroom.
* gm1 tends to 2/R, which lets OTA2 run a small Miller capacitor against its loop factor of 10.
xdeg s1 s2 vssa sky130_fd_pr__res_xhigh_po_0p35 l={rdeg_l} $ 74 kOhm in OTA1 (10 um), 740 kOhm in OTA2 (100 um)

* mirror load
* Long devices keep the current mismatch low and sit x about 0.9 V below vdda,
* near the output's own level, so the Miller capacitor needs little charge at turn-on.
xld1 d1 d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for low current mismatch, lvt to keep the pair's drains high
xldx x d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xld1

* second stage
* driver at 0.75 um a uA, which puts x within about 50 mV of d1
xdrv out x vdda vdda sky130_fd_pr__pfet_01v8_lvt w={0.75*i2} l=2 ad={0.22*i2} as={0.22*i2} pd={1.5*i2+0.58} ps={1.5*i2+0.58} $ 0.75 um a uA, x within 50 mV of d1
* sink at the nbias density of 2 um a uA, behind a low-pass
* In OTA1, pg reaches this sink through MP3 and nbias with positive sign and a gain near one,
* which left the core loop with 32 degrees. The low-pass removes that path at the crossover.
* It sits here rather than on MP3's gate so that nbias, and with it every tail, follows I0
* without lag during the start-up. OTA2 has no such path and takes the smallest parts.
xrs nbias ns vssa sky130_fd_pr__res_xhigh_po_0p35 l={rs_l} $ 250 kOhm in OTA1, 0.25 us with xcs and the sink's gate
xcs ns vssa sky130_fd_pr__cap_mim_m3_1 w={cs_w} l={cs_w} $ 0.8 pF in OTA1
xsink out ns vssa vssa sky130_fd_pr__nfet_01v8 w={2*i2} l=3 ad={0.58*i2} as={0.58*i2} pd={4*i2+0.58} ps={4*i2+0.58} $ 2 um a uA, as every nbias tail

* Miller compensation
* The capacitor goes straight to the output. While en is low both plates sit at vdda (x by the
* clamp below, the output by the start-up), so every start begins from the same charge.
* The nulling resistor is high_po at about 1 kOhm a um, because res_xhigh_po in series with
* a capacitor let its plate drift to hundreds of volts in ngspice.
xrz x z vssa sky130_fd_pr__res_high_po_0p35 l={rz_l} $ 73 kOhm in OTA1, 44 kOhm in OTA2, zero near the output pole
xcc z out sky130_fd_pr__cap_mim_m3_1 w={cc_w} l={cc_l} $ 0.45 pF in OTA1, small so that x recovers quickly after the pg kick has dragged it down

* off-state clamp
* x goes to vdda while en is low, so the driver is off whatever the output does.
* L=0.5 keeps its leakage low.
xclx x en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small switch, L=0.5 for low leakage

.ends mikab_ota
