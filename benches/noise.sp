Mikab output current noise of isrc0, 1 Hz to 100 kHz
.include cells/mikab_bgr.spice
.include cells/mikab_bias.spice
.include benches/fixture.spice
.include benches/temperature.spice

Vsupply supply 0 dc {vdd} ac 1 pwl(0 0 1u {vdd})
Rsupply supply vdda 1
Renable vdda en 1k

* isrc0 as a voltage, 1 V per A; the supply carries the AC value that .noise needs for its input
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
setplot noise2
print onoise_total
.endc
.end
