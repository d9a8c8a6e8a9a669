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

.save v(en) v(vdda) i(vsupply) i(vsense0) i(vsense1) i(vsense2) i(vsense3) v(sim_temp) v(corner_temp)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 5n 45u 0 20n
let sim_temp = mean(v(sim_temp))
let corner_temp = mean(v(corner_temp))
print sim_temp corner_temp
let en = v(en)
let vdda = v(vdda)
let isupply = -i(vsupply)
let src0 = i(vsense0)
let src1 = i(vsense1)
let snk0 = -i(vsense2)
let snk1 = -i(vsense3)
wrdata wake.dat en vdda isupply src0 src1 snk0 snk1
.endc
.end
