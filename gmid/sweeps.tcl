# Families and corners of the gm/ID tables, read by `tafso gmid`.
# Voltages are magnitudes referred to the source, so a pfet row gives VSG, VSD and VBS.

# CORNERS
# The sign-off corners of signoff/modulator.limits.toml (tests/gmid.test compares them).
dict set corners tt {process tt vdd 1.8  temp 27  res typ  cap typ}
dict set corners ss {process ss vdd 1.62 temp 85  res high cap high}
dict set corners ff {process ff vdd 1.95 temp -40 res low  cap low}

# SUPPLIES AND TEMPERATURES
# The model rows hold at every crossing of these with each corner's process,
# resistors and capacitors (tests/gmid.test compares them with the rows' at).
# A table is swept once per corner and temperature, and its gate runs to the
# highest supply, so it serves every supply of its corner.
set supplies {1.62 1.8 1.95}
set temperatures {-40 27 85}

# BIAS GRID
# The gate runs from 0 to the highest supply, which is added as the last point
# when the step does not land on it.
set vds {0.1 0.3 0.6 1.0 1.5}
set vsb {0 0.3 0.6}
set vgs_step 0.025

# TRANSISTORS
# One finger of width w; a table is named after the model and w (2.4 gives w2p4).
# The OTA input pair is nfet_01v8_lvt w 19 l 0.18, and the unit transconductor's
# core is pfet_01v8_lvt w 2.7 l 2.
lappend families {model nfet_01v8     w 2   l {0.15 0.5 1 2}}
lappend families {model pfet_01v8     w 2   l {0.15 0.5 1 2}}
lappend families {model nfet_01v8_lvt w 19  l {0.15 0.18 0.5 1}}
lappend families {model pfet_01v8_lvt w 2.7 l {0.35 1 2 4}}

# The OTA's tail mirror: its reference and tail fingers lie in different width
# bins of the models, so each has its own table.
lappend families {model nfet_01v8 w 2.5 l {0.5}}
lappend families {model nfet_01v8 w 25  l {0.5}}

# RESISTORS
# Resistance against length in um; the model fixes the width.
lappend families {model res_high_po_0p35 w 0.35 l {10 20 50 100 150 200 300}}
