Mikab repeated enable toggling: ten judged starts of 10 us, six cut-short pulses
.include cells/mikab_bgr.spice
.include cells/mikab_bias.spice
.include benches/fixture.spice
.include benches/temperature.spice

Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply vdda 1

* judged starts after off times of 20, 0.2, 0.2, 1, 100, 0.2, 0.5, 10, 0.2 and 50 us
* cut pulses of 1, 3, 5, 2, 1 and 4 us come just before some of them
Venable enable 0 pwl(0 0 20u 0 20.01u {vdd} 30u {vdd} 30.01u 0 30.2u 0 30.21u {vdd} 40.2u {vdd} 40.21u 0
+ 41.2u 0 41.21u {vdd} 42.2u {vdd} 42.21u 0 42.4u 0 42.41u {vdd} 52.4u {vdd} 52.41u 0
+ 57.4u 0 57.41u {vdd} 60.4u {vdd} 60.41u 0 61.4u 0 61.41u {vdd} 71.4u {vdd} 71.41u 0
+ 171.4u 0 171.41u {vdd} 181.4u {vdd} 181.41u 0
+ 183.4u 0 183.41u {vdd} 188.4u {vdd} 188.41u 0 188.6u 0 188.61u {vdd} 198.6u {vdd} 198.61u 0
+ 198.8u 0 198.81u {vdd} 200.8u {vdd} 200.81u 0 201.3u 0 201.31u {vdd} 211.3u {vdd} 211.31u 0
+ 221.3u 0 221.31u {vdd} 231.3u {vdd} 231.31u 0
+ 231.8u 0 231.81u {vdd} 232.8u {vdd} 232.81u 0 233u 0 233.01u {vdd} 237u {vdd} 237.01u 0 237.2u 0 237.21u {vdd} 247.2u {vdd} 247.21u 0
+ 297.2u 0 297.21u {vdd} 307.2u {vdd} 307.21u 0)
Renable enable en 1k

.save v(en) v(vdda) v(ready) i(vsense0) i(vsense1) i(vsense2) i(vsense3) v(sim_temp) v(corner_temp)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* uic starts from the zero state of the unpowered block, whose operating point is degenerate
tran 5n 307.5u 0 20n uic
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
wrdata toggle.dat en vdda ready src0 src1 snk0 snk1
.endc
.end
