Mikab model block: the reference alone, settled after en rises
.include cells/mikab_bgr.spice
.include benches/temperature.spice

Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply vdda 1
* en rises well after the supply, so that the qualifier's restart timer has run out, as in the wake bench
Venable enable 0 pwl(0 0 4u 0 4.01u {vdd})
Renable enable en 1k

Xref vdda 0 en enq enb vbg nbias vpg vng ready mikab_bgr
Cready ready 0 50f

* wiring that the whole circuit hangs on vbg and nbias
Cvbg vbg 0 30f
Cnbias nbias 0 30f

* In the block alone nothing else drives vpg and vng. The start-up's kicks on them are
* released once the core is up, so any level near their own serves.
Vvpg vdda vpg 0.9
Vvng vng 0 0.7
.end
