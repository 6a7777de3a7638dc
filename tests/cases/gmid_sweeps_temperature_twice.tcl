# gmid/sweeps.tcl with one temperature named twice
dict set corners tt {process tt vdd 1.8 temp 27 res typ cap typ}
set supplies {1.8}
set temperatures {27 -40 27.0}
set vds {0.1 0.9}
set vsb {0 0.4}
set vgs_step 0.02
lappend families {model nfet_01v8 w 2 l {0.15 0.5}}
