* Mikab output mirror bank
.subckt mikab_mirror vdda vssa en enb nbias vpg vng vpc vnc isrc0 isrc1 isnk0 isnk1

* sourcing output 0
xsrc0a ds0a vpg vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mirror unit, 24 um2 of gate for matching
xsrc0b ds0b vpg vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xsrc0c ds0c vpg vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xsrc0d ds0d vpg vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xcas0a isrc0 vpc ds0a vdda sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode, short L for low VDS,sat
xcas0b isrc0 vpc ds0b vdda sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode
xcas0c isrc0 vpc ds0c vdda sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode
xcas0d isrc0 vpc ds0d vdda sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode

* sourcing output 1
xsrc1a ds1a vpg vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xsrc1b ds1b vpg vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xsrc1c ds1c vpg vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xsrc1d ds1d vpg vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xcas1a isrc1 vpc ds1a vdda sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode
xcas1b isrc1 vpc ds1b vdda sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode
xcas1c isrc1 vpc ds1c vdda sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode
xcas1d isrc1 vpc ds1d vdda sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode

* sinking copy
* The NMOS unit takes its gate from the drain of its own cascode (wide-swing
* connection), so its VDS matches the sinking outputs' instead of sitting at VGS.
xcopy dcp vpg vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one unit, 2.5 uA into vng
xcopyc vng vpc dcp vdda sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode as on the outputs
xdiodec vng vnc dnd vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same cascode as the sinking outputs
xdiode dnd vng vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sinking unit, 24 um2 of gate for matching

* sinking output 0
xsnk0a dn0a vng vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xsnk0b dn0b vng vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xsnk0c dn0c vng vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xsnk0d dn0d vng vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xcasn0a isnk0 vnc dn0a vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode, short L for low VDS,sat
xcasn0b isnk0 vnc dn0b vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode
xcasn0c isnk0 vnc dn0c vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode
xcasn0d isnk0 vnc dn0d vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode

* sinking output 1
xsnk1a dn1a vng vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xsnk1b dn1b vng vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xsnk1c dn1c vng vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xsnk1d dn1d vng vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xcasn1a isnk1 vnc dn1a vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode
xcasn1b isnk1 vnc dn1b vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode
xcasn1c isnk1 vnc dn1c vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode
xcasn1d isnk1 vnc dn1d vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode

* vpc bias
* Both cascode biases run at half a unit's current, which saves 2.5 uA of supply; each replica
* keeps the cascodes' current density, so the unit VDS is unchanged.
* The long device in triode under a cascode replica sets the units' VSD
* (0.15 V at ss_cold, 0.27 V at ff_hot), whatever the current spread.
xvpcb vpc vpc pvpc vdda sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half a cascode at half the current, the same density
xvpca pvpc vpc vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ triode, L sets 0.2 V of unit VSD at tt
xvpcs vpc nbias vssa vssa sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ 1.25 uA from nbias, 2 um per uA

* vnc bias
xvncp vnc vpg vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half a unit, 1.25 uA that tracks the outputs
xvncb vnc vnc nvnc vssa sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half a cascode at half the current, the same density
xvnca nvnc vnc vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ triode, narrow for 0.22 V of unit VDS at tt

* power-down clamps
* The vpc clamp lifts vpc and cuts the cascodes before the vpg clamp fires, because the vpg
* edge coupled through the units into the outputs while the cascodes still conducted. Both
* cascode clamps are slow on purpose: with the qualifier's sharp enq and enb edges, a vpc or
* vnc moving in 1 ns pushed 1.2 to 1.6 times I0 through the cascodes' gate capacitance.
xclampp vpc en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vpc at vdda about 5 ns after enq falls
xclampn vnc enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, vnc falls over tens of ns

* wire estimates
Cw_vpg vpg vssa 100f $ wire estimate, vpg runs across the whole bank
Cw_vng vng vssa 100f $ wire estimate, vng runs across the sinking half

.ends mikab_mirror
