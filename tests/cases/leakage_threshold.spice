* Two devices on either side of the off threshold and one written with drain and source swapped.
.subckt edge a b vdd vss
XUNDER a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XOVER a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XSWAPPED vss b a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends edge
