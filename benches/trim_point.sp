Mikab trim point: outputs settled 25 us after en rises, at one code, supply and temperature
.include cells/mikab_bgr.spice
.include cells/mikab_bias.spice
.include benches/fixture.spice
.include benches/temperature.spice

Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply vdda 1
Venable enable 0 pwl(0 0 2u 0 2.01u {vdd})
Renable enable en 1k

.save v(en) v(vdda) i(vsense0) i(vsense1) i(vsense2) i(vsense3) v(sim_temp) v(corner_temp)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* uic starts from the zero state of the unpowered block, whose operating point is degenerate
tran 10n 27u 0 50n uic
let sim_temp = mean(v(sim_temp))
let corner_temp = mean(v(corner_temp))
print sim_temp corner_temp
let src0 = i(vsense0)
let src1 = i(vsense1)
let snk0 = -i(vsense2)
let snk1 = -i(vsense3)
wrdata point.dat src0 src1 snk0 snk1
.endc
.end
