* Unequal devices for the leakage tally, in the order of leakage_order_b.spice reversed.
.subckt pair a b vdd vss
XWIDE a b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
XNARROW_0 a vdd vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
XNARROW_1 b vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XLONG b a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XHEAD a vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84
+ l=0.35
.ends pair
