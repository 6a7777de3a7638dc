* Stand-in model library for the section reader tests: paths are resolved
* against this folder, and none of the included files exists.
.lib tt
.param mc_mm_switch=0
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.lib "nested.spice" devices
.include rescap/res_typical__cap_typical.spice
.endl tt

.lib ss
.param mc_mm_switch=0
.include continuous/parameters_fet_ss.spice
.endl ss
