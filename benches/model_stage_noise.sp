Mikab model block: noise of isrc0 from the converter and mirror bank on quiet vbg and nbias, 1 Hz to 100 kHz
.include cells/mikab_vi.spice
.include cells/mikab_mirror.spice
.include benches/temperature.spice

.param vbg=0.7056 nbias=0.6574
.param trim4=1 trim3=0 trim2=0 trim1=1 trim0=0

* the supply carries the AC value that .noise needs for its input
Vsupply supply 0 dc {vdd} ac 1 pwl(0 0 1u {vdd})
Rsupply supply vdda 1
Renable vdda en 1k

* enb comes from the reference's start-up in the whole circuit
* It is held high until 2 us so that every clamp resets the block first.
Venb enb 0 pwl(0 0 1u {vdd} 2u {vdd} 2.01u 0)

* quiet vbg and nbias
* Vstep moves vbg by 1 mV either way for the transconductance.
Vvbg vbgset 0 {vbg}
Vstep vbg vbgset 0
Vnbias nbias 0 {nbias}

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

* isrc0 as a voltage, 1 V per A
Hsense sensed 0 vsense0 1

.control
set num_threads=1
op
let sim_temp = mean(v(sim_temp))
let corner_temp = mean(v(corner_temp))
print sim_temp corner_temp
let src0 = i(vsense0)
let src1 = i(vsense1)
let snk0 = -i(vsense2)
let snk1 = -i(vsense3)
print src0 src1 snk0 snk1
noise v(sensed) vsupply dec 20 1 100k
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata spectrum.dat onoise_spectrum
dc vstep -1m 1m 2m
let gain = (i(vsense0)[1] - i(vsense0)[0]) / (v(vbg)[1] - v(vbg)[0])
print gain
.endc
.end
