* Mikab bandgap core
.subckt mikab_core vdda vssa pg ta tb nbias

* current sources
* Each of MP1 to MP3 is two W=3 units, as they are drawn in the ABCCBA row. The units sit in
* another model bin than one W=6 device, so the schematic keeps them as drawn.
xmp1a ta pg vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MP1 is 24 um2 in two units for about 1 mV of VT mismatch, W/L of 1.5 keeps it saturated at ss_cold
xmp1b ta pg vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ second unit of MP1
xmp2a tb pg vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to MP1
xmp2b tb pg vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ second unit of MP2
xmp3a nbias pg vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to MP1, so nbias carries I0 with no lag
xmp3b nbias pg vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ second unit of MP3

* nbias diode
xmn nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 uA at tt sets the 2 um per uA scale of every nbias tail

* start-up bleed
* About 2.6% of I0 from tb, biased from nbias. While the core is still off and nbias is kicked,
* this keeps tb under ta, so OTA1 pulls pg down instead of acting on leakage levels. In
* operation it moves the outputs by about 0.3% at tt, which the trim takes out.
xbleed tb nbias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ W/L of 1/38 against the nbias diode, 40 nA at tt

* R2a, R2b and R1 from one unit strip
* Every resistor is a count of the same strip, so R2/R1 = 1/4 is set by the layout.
xr2a1 ta ea vssa sky130_fd_pr__res_xhigh_po_0p35 l=2.5 $ unit strip, 18.1 kOhm at tt; two in parallel make R2a = R1/4 at half the mismatch of one strip
xr2a2 ta ea vssa sky130_fd_pr__res_xhigh_po_0p35 l=2.5 $ as xr2a1
xr2b1 tb rb vssa sky130_fd_pr__res_xhigh_po_0p35 l=2.5 $ as xr2a1
xr2b2 tb rb vssa sky130_fd_pr__res_xhigh_po_0p35 l=2.5 $ as xr2a1
xr1a rb rmid vssa sky130_fd_pr__res_xhigh_po_0p35 l=2.5 $ two units in series make R1 = 36.2 kOhm, I0 = dVEB / R1 = 1.5 uA at tt
xr1b rmid eb vssa sky130_fd_pr__res_xhigh_po_0p35 l=2.5 $ as xr1a

* Q1
xq1 vssa vssa ea sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one unit against eight for dVEB = Ut ln 8

* Q2
xq2a vssa vssa eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight separate units, each drawn like Q1
xq2b vssa vssa eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq2c vssa vssa eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq2d vssa vssa eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq2e vssa vssa eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq2f vssa vssa eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq2g vssa vssa eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq2h vssa vssa eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a

.ends mikab_core
