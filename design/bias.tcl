# Bias currents and common-mode levels at which each cell is sized, read by
# tafso predict and the model benches. A level given as a fraction follows vdd.

# UNIT TRANSCONDUCTOR
# The inputs and outputs sit at the front-end OTA's output common mode, so that
# units can feed units.
dict set bias gm_unit ib             2e-6
dict set bias gm_unit it             2e-6
dict set bias gm_unit input_cm_ratio 0.565
dict set bias gm_unit output_cm_ratio 0.565
dict set bias gm_unit core_drain_v   0.6     ;# fp and fn, vbn less a cascode's gate-source voltage

# FRONT-END OTA
# The load is C1 with the Gm-unit inputs and wiring, as in benches/ota_loop.sp.
dict set bias ota ibn        10e-6
dict set bias ota ibp        10e-6
dict set bias ota input_cm_v 0.9
dict set bias ota load_f     2.5e-12
dict set bias ota output_f   0.34e-12       ;# own output capacitance without CCP and CCN
dict set bias ota booster_drain_v 0.9    ;# gnp and gnn, a cascode gate
