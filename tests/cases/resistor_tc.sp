Resistor coefficient test
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include KIT/libs.tech/combined/continuous/parameters_fet_tt.spice
.include KIT/libs.tech/combined/continuous/parameters_res_RES.spice
.include KIT/libs.tech/combined/continuous/parameters_cap_nom.spice
.include KIT/libs.tech/combined/continuous/models_global.spice
.include KIT/libs.tech/combined/continuous/models_resistors.spice
.include KIT/libs.tech/combined/continuous/models_capacitors.spice
.include KIT/libs.tech/combined/rescap/res_RES__cap_RES.spice
.temp TEMP
.include cell.spice
Iplain 0 plain 1u
Irestored 0 restored 1u
Xplain plain 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=20
Xrestored restored 0 rcell
.control
set num_threads=1
op
echo "ratio = $&v(restored) $&v(plain)"
.endc
.end
