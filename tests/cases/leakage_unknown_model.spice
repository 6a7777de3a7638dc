* A comparator whose tail transistor names a model that the PDK lacks, for the leakage runner's tests.
.subckt comparator inp inn clkg en q qb vdd vss
XTAIL tail clkg vss vss sky130_fd_pr__nfet_01v8_nonesuch w=3 l=0.15
XINP q inp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.2
XINN qb inn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.2
.ends comparator
