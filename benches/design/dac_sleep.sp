DAC gate lines through one second of sleep, from the running stage

* The line voltages at the end of the run are the initial state of the wake
* run after a long sleep. The drains collapse within a few hundred ns of the
* enable edge, so the line first moves by the charge that their channels take
* back, then by leakage alone.
.option method=gear reltol=1e-4
* ngspice's default gmin of 1e-12 S across every junction would leak more
* than the hold switches' own junctions (about 0.9 pA against 50 to 300 fA at
* 85 C), so it is lowered, and abstol with it to resolve fA.
.option gmin=1e-18 abstol=1e-18

.param sleep=100n edge=100p stop=1
.csparam stop={stop}

* SUPPLIES AND ENABLE
vsupply vdd 0 {vdd}
vground vss 0 0
venable en 0 pwl(0 {vdd} {sleep} {vdd} {sleep + edge} 0)

* CODE
vd0 d0 0 {vdd}
vd1 d1 0 0
vd2 d2 0 {vdd}
vd3 d3 0 0
vd4 d4 0 {vdd}
vd5 d5 0 0
vd6 d6 0 {vdd}
vdb0 db0 0 0
vdb1 db1 0 {vdd}
vdb2 db2 0 0
vdb3 db3 0 {vdd}
vdb4 db4 0 0
vdb5 db5 0 {vdd}
vdb6 db6 0 0

* BIAS RECEIVERS
vladder ladder 0 0.7
vibn ota_ibn ibn 0
xbn ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
vibp ibp ota_ibp 0
xbp ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1
vgib gm_ib gib 0
xmb gib gib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2
vgit gm_it git 0
xmt git git vss vss sky130_fd_pr__nfet_01v8 w=8 l=2

xbias en ready dac dac_p ladder ota_ibn ota_ibp gm_ib gm_it vdd vss bias

* DAC
vrefn dac ref_n 0
vrefp dac_p ref_p 0
xdac en ready ref_n ref_p d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 i1p i1n i2p i2n vdd vss dac
vi1p i1p 0 0.9
vi1n i1n 0 0.9
vi2p i2p 0 0.9
vi2n i2n 0 0.9

.control
* The step cap of 10 ms leaves the enable edge to the truncation-error control.
tran 1u $&stop 0 10m
meas tran awake_gn find v(xdac.gn) at=50n
meas tran awake_gp find v(xdac.gp) at=50n
meas tran parked_gn find v(xdac.gn) at=10u
meas tran parked_gp find v(xdac.gp) at=10u
meas tran milli_gn find v(xdac.gn) at=1m
meas tran milli_gp find v(xdac.gp) at=1m
meas tran slept_gn find v(xdac.gn) at=$&stop
meas tran slept_gp find v(xdac.gp) at=$&stop
let droop_gn_mv = (slept_gn - parked_gn) * 1e3
let droop_gp_mv = (slept_gp - parked_gp) * 1e3
print droop_gn_mv droop_gp_mv
.endc
.end
