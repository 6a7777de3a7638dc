DAC and bias wake-up from sleep, mid-scale code, outputs into 0.9 V

* Trapezoidal integration rings from step to step on the intrinsic charge of
* the 20 um sources wherever a source holds their drains, so gear is used
* (dac_trap.sp). The default reltol of 1e-3 left the operating point's DAC2
* current 1.4 % away from its converged value, too coarse for 0.1 %.
.option method=gear reltol=1e-4

* cap is the step cap. A 100 ps cap gave the same times within 1 ns at tt.
.param edge=100p cap=500p
.param awake=1 sleep=200n wake=1.2u stop=4u
.csparam supply={vdd}
.csparam lift={vdd * (1 - awake)}
.csparam stop={stop}
.csparam cap={cap}

* SUPPLIES AND ENABLE
* vforce lifts enable to vdd for the operating point of the running stage,
* which gives the final currents of every kind. Runs that start awake need
* no lift.
vsupply vdd 0 {vdd}
vground vss 0 0
venable en force pwl(0 {awake * vdd} {sleep} {awake * vdd} {sleep + edge} 0 {wake} 0 {wake + edge} {vdd})
vforce force 0 0

* CODE
* d = 1010101, four of seven units high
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

* VIRTUAL GROUNDS
vi1p i1p 0 0.9
vi1n i1n 0 0.9
vi2p i2p 0 0.9
vi2n i2n 0 0.9

* INITIAL STATE

.control
set wr_singlescale
set wr_vecnames

* running stage
alter vforce dc = $&lift
op
let final_1p = -i(vi1p)
let final_1n = -i(vi1n)
let final_2p = -i(vi2p)
let final_2n = -i(vi2n)
let final_gn = v(xdac.gn)
let final_gp = v(xdac.gp)
let final_ref_n = i(vrefn)
let final_ref_p = i(vrefp)
print final_1p final_1n final_2p final_2n final_gn final_gp final_ref_n final_ref_p
alter vforce dc = 0

tran 100p $&stop 0 $&cap

* currents into the DAC's pins
let i1p = -i(vi1p)
let i1n = -i(vi1n)
let i2p = -i(vi2p)
let i2n = -i(vi2n)
let gn = v(xdac.gn)
let gp = v(xdac.gp)
let reference_n = i(vrefn)
let reference_p = i(vrefp)
wrdata wake.txt v(en) v(ready) i1p i1n i2p i2n gn gp reference_n reference_p
.endc
.end
