Mikab ready flag: en rises after 20 us off and falls 24.5 us later, outputs into 2 pF at mid-rail
.include cells/mikab_bgr.spice
.include cells/mikab_bias.spice
.include benches/fixture.spice
.include benches/temperature.spice

* supply up in 1 us
Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply vdda 1

* enable low 20 us, then up in 10 ns through 1 kOhm, and down again 0.5 us before the end
Venable enable 0 pwl(0 0 20u 0 20.01u {vdd} 44.5u {vdd} 44.51u 0)
Renable enable en 1k

.save v(en) v(vdda) v(supply) v(ready) i(vsupply) i(vsense0) i(vsense1) i(vsense2) i(vsense3) v(sim_temp) v(corner_temp)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* same truncation error as the wake bench, so that the two read the same waveforms
option trtol=0.05
* uic starts from the zero state of the unpowered block, whose operating point is degenerate
tran 5n 45u 0 20n uic
let sim_temp = mean(v(sim_temp))
let corner_temp = mean(v(corner_temp))
print sim_temp corner_temp
let half = vecmax(v(supply)) / 2
meas tran en_rise when v(en)=$&half rise=1
meas tran ready_rise when v(ready)=$&half rise=1
meas tran en_fall when v(en)=$&half fall=1
meas tran ready_fall when v(ready)=$&half fall=1
let t_ready_us = (ready_rise - en_rise) * 1e6
let t_ready_fall_ns = (ready_fall - en_fall) * 1e9
print t_ready_us t_ready_fall_ns
let en = v(en)
let vdda = v(vdda)
let isupply = -i(vsupply)
let src0 = i(vsense0)
let src1 = i(vsense1)
let snk0 = -i(vsense2)
let snk1 = -i(vsense3)
let ready = v(ready)
wrdata ready.dat en vdda isupply src0 src1 snk0 snk1 ready
.endc
.end
