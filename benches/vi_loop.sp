Mikab converter loop gain at vpg, start-up released
.include cells/mikab_bgr.spice
.include cells/mikab_bias.spice
.include benches/fixture.spice
.include benches/temperature.spice

Vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})
Rsupply supply vdda 1
Renable vdda en 1k

* series source from OTA2 (vpg_loop) to the mirror gates (vpg), shunt current into vpg
Vinj xdut.vpg xdut.xvi.vpg_loop dc 0 ac 1
Iinj 0 xdut.vpg dc 0 ac 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let sim_temp = mean(v(sim_temp))
let corner_temp = mean(v(corner_temp))
print sim_temp corner_temp
let src0 = i(vsense0)
let src1 = i(vsense1)
let snk0 = -i(vsense2)
let snk1 = -i(vsense3)
print src0 src1 snk0 snk1
ac dec 20 10 1g
let va_re = real(v(xdut.xvi.vpg_loop))
let va_im = imag(v(xdut.xvi.vpg_loop))
let vb_re = real(v(xdut.vpg))
let vb_im = imag(v(xdut.vpg))
wrdata voltage.dat va_re va_im vb_re vb_im
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 10 1g
let ia_re = real(-i(vinj))
let ia_im = imag(-i(vinj))
wrdata current.dat ia_re ia_im
.endc
.end
