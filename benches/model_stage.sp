Mikab model block: the converter with the mirror bank as its load, vbg and nbias from sources
.include cells/mikab_vi.spice
.include cells/mikab_mirror.spice
.include benches/temperature.spice

.param vbg=0.7 nbias=0.65 ramp=2u
.param trim4=1 trim3=0 trim2=0 trim1=1 trim0=0

Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply vdda 1
Venable enable 0 pwl(0 0 2u 0 2.01u {vdd})
Renable enable en 1k
* enb comes from the reference's start-up in the whole circuit
Venb enb 0 pwl(0 0 1u {vdd} 2u {vdd} 2.01u 0)
* vbg and nbias rise after en as the core's do. With nbias at its level from the start,
* OTA2 pulled vpg to ground as en rose, vr overshot to 1.76 V and the ladder could settle
* on a false operating point in some mismatch samples.
Vvbg vbg 0 pwl(0 0 2u 0 {2e-6+ramp} {vbg})
Vnbias nbias 0 pwl(0 0 2u 0 {2e-6+ramp} {nbias})

Etrim4 trim4 0 vdda 0 {trim4}
Etrim3 trim3 0 vdda 0 {trim3}
Etrim2 trim2 0 vdda 0 {trim2}
Etrim1 trim1 0 vdda 0 {trim1}
Etrim0 trim0 0 vdda 0 {trim0}

Xvi vdda 0 en enb trim4 trim3 trim2 trim1 trim0 vbg nbias vpg vpc mikab_vi
Xmirror vdda 0 en enb nbias vpg vng vpc vnc isrc0 isrc1 isnk0 isnk1 mikab_mirror

* outputs held at mid-rail
Emid mid 0 supply 0 0.5
Vsense0 isrc0 mid 0
Vsense1 isrc1 mid 0
Vsense2 isnk0 mid 0
Vsense3 isnk1 mid 0
.end
