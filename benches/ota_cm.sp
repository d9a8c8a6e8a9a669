Mikab OTA input range: the whole circuit sets the operating levels and nbias for two test OTAs
.include cells/mikab_bgr.spice
.include cells/mikab_bias.spice
.include benches/fixture.spice
.include benches/temperature.spice

Vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})
Rsupply supply vdda 1
Renable vdda en 1k
.end
