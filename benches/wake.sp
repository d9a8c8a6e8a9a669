Mikab wake-up: en rises after 20 us off, outputs into 2 pF at mid-rail
.include cells/mikab_bgr.spice
.include cells/mikab_bias.spice
.include benches/fixture.spice
.include benches/temperature.spice

* supply up in 1 us
Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply vdda 1

* enable low 20 us, then up in 10 ns through 1 kOhm
Venable enable 0 pwl(0 0 20u 0 20.01u {vdd})
Renable enable en 1k

.save v(en) v(vdda) v(ready) i(vsupply) i(vsense0) i(vsense1) i(vsense2) i(vsense3) v(sim_temp) v(corner_temp)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* Tight truncation error, because the wake-up time is read where a small ringing tail crosses
* the 1% band. At ff_hot a 20 ns step with the default trtol read 1.06 us; with trtol=0.05,
* halving the step to 10 ns moves it from 1.1912 to 1.1921 us (0.08%), against 1.1928 us at 0.625 ns.
option trtol=0.05
* uic starts from the zero state of the unpowered block, whose operating point is degenerate
tran 5n 45u 0 20n uic
let sim_temp = mean(v(sim_temp))
let corner_temp = mean(v(corner_temp))
print sim_temp corner_temp
let en = v(en)
let vdda = v(vdda)
let ready = v(ready)
let isupply = -i(vsupply)
let src0 = i(vsense0)
let src1 = i(vsense1)
let snk0 = -i(vsense2)
let snk1 = -i(vsense3)
wrdata wake.dat en vdda ready isupply src0 src1 snk0 snk1
.endc
.end
