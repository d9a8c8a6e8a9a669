* Mikab start-up, kicks and off-state clamps
.subckt mikab_startup vdda vssa enb pg nbias vpg vng

* enable inverter
xenpp enp enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xenpn enp enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 logic

* off-state clamps
xcpg pg enp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short channel, resets pg well inside a 0.2 us off time
xcvpg vpg enp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, resets vpg within 0.2 us, inside the qualifier's 0.3 us off time
xcnb nbias enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short channel, as xcpg
xcvng vng enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so the sinks see no kick from a sharp enb

* reference current
* (vdda - VGS) over a res_xhigh_po tracks I0 within a few percent over the corners
xrefs rtop enb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, nothing flows with en low
xrref rtop ref vssa sky130_fd_pr__res_xhigh_po_0p35 l=210 $ 1.55 MOhm, 0.75 uA at tt
xrefd ref ref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long diode for well-matched copies
xrefc ref enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum clamp

* kick
* A half-size copy of I0 against 0.65 of the reference. Below that level the difference
* flows in xkd, and its copies pull pg down and feed nbias. Both fade to zero as I0 passes
* the threshold, so there is no step for OTA1 to recover from, and no state to reset.
xkc kn pg vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half of MP
xks kn ref vssa vssa sky130_fd_pr__nfet_01v8 w=1.3 l=4 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ 0.65 of the reference, 0.49 uA
xkd kn kn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the shortfall
xkcl kn enp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum clamp
xknb nbias kn vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ nbias kick, about seven shortfalls, puts nbias above its final level within 0.8 us of en at ss_cold
xkm kg kn vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight shortfalls into kg, so kg keeps up
xkg kg kg vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode
xkgc kg enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum clamp
xkpg pg kg vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ pg kick, 80 shortfalls, enough to beat OTA1's driver before its capacitor has charged

* nbias floor
* A half-size copy of I0 against one reference sets a floor near 85% of I0 on nbias, so the OTA
* tails run at nearly full current while OTA1 takes over from the kick and slews pg the rest
* of the way. Above the floor it carries nothing and nbias is I0 alone.
xfc fl pg vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half of MP, as xkc
xfs fl ref vssa vssa sky130_fd_pr__nfet_01v8 w=1.8 l=4 ad=0.52 as=0.52 pd=4.18 ps=4.18 $ 0.9 of the reference, about 0.43 I0
xfd fl fl vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the shortfall, long enough to copy it well
xfcl fl enp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum clamp
xfnb nbias fl vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the shortfall, which tops nbias up to the floor

* current limit
* A sixth-size copy of I0 against the reference pulls pg up above about 3 I0. Beyond that
* the core lifts OTA1's inputs out of range while its nbias-fed sink keeps growing, which
* is a second stable state at tens of uA.
xlimc lim pg vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a sixth of MP
xlims lim ref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one reference
xliml lim enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum clamp
xlibp limb lim vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xlibn limb lim vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 logic
xlimu pg limb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 10 uA, beats OTA1's sink at 3 I0

.ends mikab_startup
