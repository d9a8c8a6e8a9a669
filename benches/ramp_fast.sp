Mikab start-up on 1 us supply ramps, en tied high
.include cells/mikab_bgr.spice
.include cells/mikab_bias.spice
.include benches/fixture.spice
.include benches/temperature.spice

* three ramps in 1 us, after 0, 5 and 50 us at 0 V
Vsupply supply 0 pwl(0 0 1u 0 2u {vdd} 21u {vdd} 22u 0 27u 0 28u {vdd} 48u {vdd} 49u 0 99u 0 100u {vdd} 120u {vdd})
Rsupply supply vdda 1

Renable vdda en 1k

.save v(en) v(vdda) v(ready) i(vsupply) i(vsense0) i(vsense1) i(vsense2) i(vsense3) v(sim_temp) v(corner_temp)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* Tight truncation error, as in the wake bench: with ngspice's default one mismatch sample (30
* at tt) stopped on "Timestep too small" 0.4 us after the top of the first ramp.
option trtol=0.05
* uic starts from the zero state of the unpowered block, whose operating point is degenerate
tran 5n 120u 0 20n uic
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
wrdata ramp_fast.dat en vdda ready src0 src1 snk0 snk1
.endc
.end
