Mikab compliance: outputs stepped from 0.45 V to vdda - 0.45 V at three supplies
.include cells/mikab_bgr.spice
.include cells/mikab_bias.spice
.include benches/temperature.spice

* the first step, at the corner supply with outputs at mid-rail, is the reference
Vsupply supply 0 pwl(0 0 1u {vdd} 15u {vdd} 16u {vdd} 26u {vdd} 27u {vdd} 37u {vdd} 38u {1.62} 48u {1.62} 49u {1.62}
+ 59u {1.62} 60u {1.62} 70u {1.62} 71u {1.98} 81u {1.98} 82u {1.98} 92u {1.98} 93u {1.98} 103u {1.98})
Voutput oset 0 pwl(0 0 1u {vdd/2} 15u {vdd/2} 16u {0.45} 26u {0.45} 27u {vdd-0.45} 37u {vdd-0.45} 38u {0.81} 48u {0.81}
+ 49u {0.45} 59u {0.45} 60u {1.17} 70u {1.17} 71u {0.99} 81u {0.99} 82u {0.45} 92u {0.45} 93u {1.53} 103u {1.53})
Rsupply supply vdda 1

* en tied high, trim at the nominal code 18 (10010)
Renable vdda en 1k
Rtrim4 vdda trim4 1k
Rtrim3 0 trim3 1k
Rtrim2 0 trim2 1k
Rtrim1 vdda trim1 1k
Rtrim0 0 trim0 1k

Xdut vdda 0 en trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0 isnk1 ready mikab_bias
Cready ready 0 50f

Vsense0 isrc0 oset 0
Vsense1 isrc1 oset 0
Vsense2 isnk0 oset 0
Vsense3 isnk1 oset 0

.save v(supply) v(oset) i(vsense0) i(vsense1) i(vsense2) i(vsense3) v(sim_temp) v(corner_temp)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* uic starts from the zero state of the unpowered block, whose operating point is degenerate
tran 10n 103u 0 50n uic
let sim_temp = mean(v(sim_temp))
let corner_temp = mean(v(corner_temp))
print sim_temp corner_temp
let vset = v(supply)
let oset = v(oset)
let src0 = i(vsense0)
let src1 = i(vsense1)
let snk0 = -i(vsense2)
let snk1 = -i(vsense3)
wrdata compliance.dat vset oset src0 src1 snk0 snk1
.endc
.end
