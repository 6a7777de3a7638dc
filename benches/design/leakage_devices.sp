* off-state drain current of 1 um wide kit transistors, for the leakage tally
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85

* Each device has its gate on its source and the full supply across it.
.subckt leakage_devices vdd vss
XN015 vdd vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP015 vss vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP035 vss vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35
XH015 vss vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends leakage_devices

vdd vdd 0 1.95
xdut vdd 0 leakage_devices
.end
