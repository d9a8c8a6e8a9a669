Mikab start-up on 1 ms supply ramps, en tied high
.include cells/mikab_bgr.spice
.include cells/mikab_bias.spice
.include benches/fixture.spice
.include benches/temperature.spice

* two ramps in 1 ms, the second after 20 us at 0 V
Vsupply supply 0 pwl(0 0 10u 0 1.01m {vdd} 1.03m {vdd} 1.04m 0 1.06m 0 2.06m {vdd} 2.08m {vdd})
Rsupply supply vdda 1

Renable vdda en 1k

.save v(en) v(vdda) v(ready) i(vsense0) i(vsense1) i(vsense2) i(vsense3) v(sim_temp) v(corner_temp)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* uic starts from the zero state of the unpowered block, whose operating point is degenerate
tran 10n 2.08m 0 100n uic
let sim_temp = mean(v(sim_temp))
let corner_temp = mean(v(corner_temp))
print sim_temp corner_temp
let en = v(en)
let vdda = v(vdda)
let ready = v(ready)
let src0 = i(vsense0)
let src1 = i(vsense1)
let snk0 = -i(vsense2)
let snk1 = -i(vsense3)
wrdata ramp_slow.dat en vdda ready src0 src1 snk0 snk1
.endc
.end
