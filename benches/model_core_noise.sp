Mikab model block: noise of vbg from the reference alone, 1 Hz to 100 kHz
.include cells/mikab_bgr.spice
.include benches/temperature.spice

* the supply carries the AC value that .noise needs for its input
Vsupply supply 0 dc {vdd} ac 1 pwl(0 0 1u {vdd})
Rsupply supply vdda 1
Renable vdda en 1k

Xref vdda 0 en enq enb vbg nbias vpg vng ready mikab_bgr
Cready ready 0 50f

* wiring that the whole circuit hangs on vbg and nbias
Cvbg vbg 0 30f
Cnbias nbias 0 30f

* In the block alone nothing else drives vpg and vng. The start-up only clamps them while
* the block is off, so quiet sources near their levels in the whole circuit at tt serve.
Vvpg vdda vpg 1.1
Vvng vng 0 0.65

.control
set num_threads=1
op
let sim_temp = mean(v(sim_temp))
let corner_temp = mean(v(corner_temp))
print sim_temp corner_temp
let vbg_level = v(vbg)
let nbias_level = v(nbias)
print vbg_level nbias_level
noise v(vbg) vsupply dec 20 1 100k
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata spectrum.dat onoise_spectrum
.endc
.end
