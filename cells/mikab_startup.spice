* Mikab start-up, kicks and off-state clamps
.subckt mikab_startup vdda vssa en enb pg nbias vpg vng

* enable inverters
xenbp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic keeps leakage out of the off-state budget
xenbn enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xenbp
xenpp enp enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xenbp
xenpn enp enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xenbp

* off-state clamps
xcpg pg enp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short channel, resets pg well inside a 0.2 us off time
xcvpg vpg enp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resets 2 pF on vpg inside a 0.2 us off time
xcnb nbias enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short channel, as xcpg
xcvng vng enb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resets 2 pF on vng inside a 0.2 us off time

* reference current for the detector
xrefs rtop enb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, nothing flows with en low
xrref rtop ref vssa sky130_fd_pr__res_xhigh_po_0p35 l=420 $ 3.1 MOhm, about 0.37 uA at tt, tracks R1 over the resistor corners
xrefd ref ref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long diode for a well-matched copy at 0.37 uA
xrefc ref enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum clamp

* I0 detector
* det rises once a half-size copy of I0 beats 1.3 times the reference, near 0.55 of I0
xdets det pg vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half of MP, 0.75 uA at tt
xdetr det ref vssa vssa sky130_fd_pr__nfet_01v8 w=2.6 l=4 ad=0.75 as=0.75 pd=5.78 ps=5.78 $ 1.3 times the reference
xdetc det enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum clamp

* second detector for the vpg and vng kicks
* Same copy against 0.17 of the kick reference, about 0.85 of I0. The replicas follow nbias, so
* their levels are only right once I0 is near its final value. It works only while the kicks
* are on and is then held, to keep its current out of the on-state budget.
xd2s d2 pg vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the detector copy
xd2r d2 kref d2m vssa sky130_fd_pr__nfet_01v8 w=0.86 l=1 ad=0.25 as=0.25 pd=2.58 ps=2.58 $ 0.64 uA from kref, which keeps its gate off the slow ref node
xd2g d2m kv vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xd2h d2 kv vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum hold
xd2c d2 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum clamp
xd2ip d2b d2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xd2in d2b d2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 logic
xd2op rel2 d2b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xd2on rel2 d2b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 logic

* release logic
xkip kick det vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xkin kick det vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 logic
xrlp rel kick vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xrln rel kick vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 logic
xkpp1 kp rel vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xkpp2 kp tk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xkpn1 kp rel kps vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xkpn2 kps tk vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xkpbp kpb kp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xkpbn kpb kp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 logic
xkvp1 kv rel vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xkvp2 kv arr vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xkvp3 kv rel2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ the replicas follow I0, so wait for it to pass 0.85
xkvn1 kv rel kvs vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xkvn2 kvs arr kvt vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xkvn3 kvt rel2 kvu vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xkvp4 kv arrv vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xkvn4 kvu arrv vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xkbp kvb kv vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xkbn kvb kv vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 logic

* pg kick
* The kick holds pg at the level where MP would carry about 0.7 of I0, using a diode replica
* on pg and a sink, until OTA1 has taken over. While en is low OTA1's Miller capacitor is
* charged with pg at vdda, so on enable its driver pushes pg up until the first stage has moved
* that charge. The hold keeps I0 below its final value meanwhile, so the first stage works in
* the right direction. A kick that let go at the detector threshold would hand pg back to that
* driver, and the loop would relax around the detector.
* The replicas sit on pg for good and only their sources and sinks are switched, because a
* switch from pg to a replica node dumps that node's charge on pg whenever the kick re-engages.
* L=1 keeps their gates off pg's load, and W is set in simulation for the 0.7 level.
xkrs krt kpb rtop vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fed from the en-gated reference switch, on only while a kick is on
xkrs2 krt kvb rtop vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xkrs
xkrr krt kref vssa sky130_fd_pr__res_xhigh_po_0p35 l=42 $ 310 kOhm, 3.7 uA, ten times the detector reference so that kref settles in tens of ns
xkrd kref kref vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ L=1 keeps kref fast
xkrc kref kpb krcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum clamp
xkrc2 krcm kvb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum clamp
xpgra pg pg pra vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak replica, 2.5 uA at the VSG of MP at 0.7 of I0
xpgras pra kpb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, small drop at 2.5 uA
xpgrb pg pg prb vdda sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three times that, for the strong hold
xpgrbs prb strongb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, small drop at 7.5 uA
xpgsa pg kref pgs1 vssa sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38 $ 2.5 uA from kref
xpgsb pg kref psb vssa sky130_fd_pr__nfet_01v8 w=10.1 l=1 ad=2.93 as=2.93 pd=20.78 ps=20.78 $ 7.5 uA from kref, strong hold
xpgsbs psb strong pgs1 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, small drop at 7.5 uA
xpgsw1 pgs1 kp pgs2 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, small drop at 10 uA
xpgsw2 pgs2 enp vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ en-gated series device

* nbias kick
* Below the detector threshold a copy of the kick reference, about 3.7 uA, feeds nbias as well.
* The tails on nbias add up to about 2 pF, which I0 alone would take a microsecond to charge,
* and OTA1's first stage needs its tail current to pull its inner node back up while I0 is
* still low. It is a mirror rather than a resistor into nbias, because a res_xhigh_po there
* fell into a false high-current state in toggle runs.
xnkm nkp kref vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1:1 copy of kref
xnkd nkp nkp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 mirror diode
xnks nbk rel vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xnkc nbias nkp nbk vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 into nbias

* strong hold
* ps rises once the weak replica carries 0.85 of the weak sink, which means the driver's push is
* down to about 0.4 uA. It is held until I0 falls back under the detector threshold.
xpsp ps pg psp vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the weak replica
xpsps psp kpb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xpsn ps kref psm vssa sky130_fd_pr__nfet_01v8 w=1.43 l=1 ad=0.41 as=0.41 pd=3.44 ps=3.44 $ 0.85 times half the weak sink
xpsg psm kp vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xpsh ps strong vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum hold
xpsc ps kick vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum clamp, wins over xpsh
xsgp1 strong kpb sgm vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xsgp2 sgm ps vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xsgn1 strong kpb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 logic
xsgn2 strong ps vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 logic
xsbp strongb strong vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xsbn strongb strong vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 logic

* OTA1 takeover
* tk rises once the weak replica carries 1.2 times its sink, which means OTA1 is pulling pg down
xtkp tk pg tkp vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the weak replica
xtkps tkp kpb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xtkn tk kref tkm vssa sky130_fd_pr__nfet_01v8 w=2.03 l=1 ad=0.59 as=0.59 pd=4.64 ps=4.64 $ 1.2 times half the weak sink
xtkg tkm kp vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xtks tk strong vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ judged on the weak hold only
xtkh tk kp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds tk after release
xtkc tk enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum clamp

* private copy of nbias for the replicas
* nbias itself lags pg through the filter on MP3 and carries the nbias kick early on, so the
* replicas run from their own unfiltered copy of I0, switched off with the kicks.
xnrs nrs kvb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xnrc nbr pg nrs vdda sky130_fd_pr__pfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as MP3
xnrd nbr nbr vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the nbias diode

* vpg replica
xvpr vpgr vpgr vdda vdda sky130_fd_pr__pfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ four mirror units, diode-connected, at 5/3 of I0 each
xvps vpgr nbr vpsm vssa sky130_fd_pr__nfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA at 2 um per uA
xvpsg vpsm kv vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, small drop at 10 uA
xvpru vpgr kv vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pull-up
xvptn vpg kv vpgr vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA at a few mV
xvptp vpg kvb vpgr vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xvptn

* vpg arrival
* arr rises once the replica carries half its sink, so vpg is within about 25 mV of the replica
* level. OTA2 may still push against the replica then, because the replica follows I0 and vpg
* follows vbg over Rvi, and at ff_hot those differ by a factor of 1.6.
xarrp arr vpgr vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one mirror unit, a quarter of the replica
xarrs arr nbr arrm vssa sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ half of a quarter of the sink
xarrg arrm kv vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xarrh arr kv vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds arr after release, when the replica is off
xarrc arr enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum clamp

* vng replica
xvns vpgs nbr vnsm vssa sky130_fd_pr__nfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA at 2 um per uA
xvnsg vnsm kv vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, small drop at 10 uA
xvnpd vpgs vpgs vdda vdda sky130_fd_pr__pfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ four mirror units, like the sinking copy
xvnpc vngr vpgs vdda vdda sky130_fd_pr__pfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ four mirror units into the vng replica
xvnpu vpgs kv vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pull-up
xvnd vngr vngr vssa vssa sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ four sinking units, diode-connected
xvnt vng kv vngr vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, small drop at 10 uA

* vng arrival
* an falls once the vng replica diode carries half the chain current, so vng has arrived too.
* It is held low after release and pulled high while en is low.
xavp an vpgs vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ an eighth of the chain, 1.25 uA
xavn an vngr avm vssa sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one sinking unit, a quarter of the replica diode
xavg avm kv vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xavh an kvb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum hold
xavc an enp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum clamp
xavip arrv an vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.5 logic
xavin arrv an vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 logic

.ends mikab_startup
