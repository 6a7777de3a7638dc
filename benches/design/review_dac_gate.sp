DAC1 mirror gate wake-up from the rail, with precharge and held-gate alternatives
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

.param vsup=1.8 iunit=2.86u vdrain=0.9
.param wu=10.3 lu=17                      ; one of four series devices, 700 um2 per unit
.param trelease=10n tprecharge=150n
.csparam tprecharge={tprecharge}

* Trapezoidal integration leaves a slow spurious drift in the stacked units, so gear is used.
.option method=gear

* UNITS
.subckt unit d g s
x1 d g n1 s sky130_fd_pr__nfet_01v8 w={wu} l={lu}
x2 n1 g n2 s sky130_fd_pr__nfet_01v8 w={wu} l={lu}
x3 n2 g n3 s sky130_fd_pr__nfet_01v8 w={wu} l={lu}
x4 n3 g s s sky130_fd_pr__nfet_01v8 w={wu} l={lu}
.ends

* Same unit cut into sixteen segments, to show how much of the channel delay four segments capture.
.subckt unitfine d g s
x1 d g n1 s sky130_fd_pr__nfet_01v8 w={wu} l={lu/4}
x2 n1 g n2 s sky130_fd_pr__nfet_01v8 w={wu} l={lu/4}
x3 n2 g n3 s sky130_fd_pr__nfet_01v8 w={wu} l={lu/4}
x4 n3 g n4 s sky130_fd_pr__nfet_01v8 w={wu} l={lu/4}
x5 n4 g n5 s sky130_fd_pr__nfet_01v8 w={wu} l={lu/4}
x6 n5 g n6 s sky130_fd_pr__nfet_01v8 w={wu} l={lu/4}
x7 n6 g n7 s sky130_fd_pr__nfet_01v8 w={wu} l={lu/4}
x8 n7 g n8 s sky130_fd_pr__nfet_01v8 w={wu} l={lu/4}
x9 n8 g n9 s sky130_fd_pr__nfet_01v8 w={wu} l={lu/4}
x10 n9 g n10 s sky130_fd_pr__nfet_01v8 w={wu} l={lu/4}
x11 n10 g n11 s sky130_fd_pr__nfet_01v8 w={wu} l={lu/4}
x12 n11 g n12 s sky130_fd_pr__nfet_01v8 w={wu} l={lu/4}
x13 n12 g n13 s sky130_fd_pr__nfet_01v8 w={wu} l={lu/4}
x14 n13 g n14 s sky130_fd_pr__nfet_01v8 w={wu} l={lu/4}
x15 n14 g n15 s sky130_fd_pr__nfet_01v8 w={wu} l={lu/4}
x16 n15 g s s sky130_fd_pr__nfet_01v8 w={wu} l={lu/4}
.ends

.subckt bank d g s
x1 d g s unit
x2 d g s unit
x3 d g s unit
x4 d g s unit
x5 d g s unit
x6 d g s unit
x7 d g s unit
.ends

* CONTROLS
.model switch sw vt=0.5 vh=0.1 ron=100 roff=1e12
vdd vdd 0 {vsup}
vasleep asleep 0 dc 0 pwl(0 1 {trelease} 1 {trelease+0.1n} 0)
vawake awake 0 dc 1 pwl(0 0 {trelease} 0 {trelease+0.1n} 1)
vprecharge precharge 0 dc 0 pwl(0 0 {trelease} 0 {trelease+0.1n} 1 {trelease+tprecharge} 1 {trelease+tprecharge+0.1n} 0)

* Always-on replica, the ideal source of every precharge and hold voltage below
ireplica vdd replica {iunit}
xreplica replica replica 0 unit
ireplicafine vdd replicafine {iunit}
xreplicafine replicafine replicafine 0 unitfine

* WAKE FROM THE RAIL
iwake vdd wline {iunit}
xwref wline wline 0 unit
swsleep wline 0 asleep 0 switch
xwbank wout wline 0 bank
vwout wout 0 {vdrain}

* TIMED PRECHARGE TO THE REPLICA VOLTAGE
ipre vdd pline {iunit}
xpref pline pline 0 unit
spsleep pline 0 asleep 0 switch
epre psource 0 replica 0 1
vpmeter psource pswitch 0
sprecharge pswitch pline precharge 0 switch
xpbank pout pline 0 bank
vpout pout 0 {vdrain}

* GATES HELD IN SLEEP BY THE REFERENCE, DRAINS SWITCHED
ihold vdd hline {iunit}
xhref hline hline 0 unit
xhbank hdrain hline 0 bank
shdrain hdrain hout awake 0 switch
vhout hout 0 {vdrain}

* GATES HELD BY AN IDEAL SOURCE, DRAINS SWITCHED
estiff ssource 0 replica 0 1
vsmeter ssource sline 0
xsbank sdrain sline 0 bank
ssdrain sdrain sout awake 0 switch
vsout sout 0 {vdrain}

* ONE SIXTEEN-SEGMENT UNIT HELD BY AN IDEAL SOURCE, DRAIN SWITCHED
eheld16 held16 0 replicafine 0 1
xheld16 hdrain16 held16 0 unitfine
shdrain16 hdrain16 hout16 awake 0 switch
vhout16 hout16 0 {vdrain}

* SMALL-SIGNAL UNIT
eac acsource 0 replica 0 1
vac acgate acsource dc 0 ac 1
xac acdrain acgate 0 unit
vacdrain acdrain 0 {vdrain}

* ONE UNIT STEPPED FROM THE RAIL BY AN IDEAL SOURCE
estep4 step4 0 replica 0 1
sstep4 step4 g4 awake 0 switch
sground4 g4 0 asleep 0 switch
xstep4 out4 g4 0 unit
vout4 out4 0 {vdrain}
estep16 step16 0 replicafine 0 1
sstep16 step16 g16 awake 0 switch
sground16 g16 0 asleep 0 switch
xstep16 out16 g16 0 unitfine
vout16 out16 0 {vdrain}

.control
set num_threads=1
op
let final_wake=-i(vwout)
let final_pre=-i(vpout)
let final_hold=-i(vhout)
let final_stiff=-i(vsout)
let final_step4=-i(vout4)
let final_step16=-i(vout16)
let final_held16=-i(vhout16)
let vline=v(replica)
print vline final_wake final_pre final_hold final_stiff final_step4 final_step16 final_held16
set fw="$&final_wake"
set fp="$&final_pre"
set fh="$&final_hold"
set fs="$&final_stiff"
set f4="$&final_step4"
set f16="$&final_step16"
set fh16="$&final_held16"
set vl="$&vline"

ac lin 1 1k 1k
let gm_unit=-real(i(vacdrain))
let cgg_unit=-imag(i(vac))/(2*pi*1k)
print gm_unit cgg_unit

tran 0.1n 25u 0 2n

* relative errors of the output currents
let err_wake=abs(-i(vwout)/$fw - 1)
let err_pre=abs(-i(vpout)/$fp - 1)
let err_hold=abs(-i(vhout)/$fh - 1)
let err_stiff=abs(-i(vsout)/$fs - 1)
let err_step4=abs(-i(vout4)/$f4 - 1)
let err_step16=abs(-i(vout16)/$f16 - 1)
let err_held16=abs(-i(vhout16)/$fh16 - 1)

meas tran wake_t90 trig v(asleep) val=0.5 fall=1 targ err_wake val=0.1 cross=last
meas tran wake_t99 trig v(asleep) val=0.5 fall=1 targ err_wake val=0.01 cross=last
meas tran pre_t90 trig v(asleep) val=0.5 fall=1 targ err_pre val=0.1 cross=last
meas tran pre_t99 trig v(asleep) val=0.5 fall=1 targ err_pre val=0.01 cross=last
meas tran hold_t90 trig v(asleep) val=0.5 fall=1 targ err_hold val=0.1 cross=last
meas tran hold_t99 trig v(asleep) val=0.5 fall=1 targ err_hold val=0.01 cross=last
meas tran stiff_t90 trig v(asleep) val=0.5 fall=1 targ err_stiff val=0.1 cross=last
meas tran stiff_t99 trig v(asleep) val=0.5 fall=1 targ err_stiff val=0.01 cross=last
meas tran step4_t90 trig v(asleep) val=0.5 fall=1 targ err_step4 val=0.1 cross=last
meas tran step4_t99 trig v(asleep) val=0.5 fall=1 targ err_step4 val=0.01 cross=last
meas tran step16_t90 trig v(asleep) val=0.5 fall=1 targ err_step16 val=0.1 cross=last
meas tran step16_t99 trig v(asleep) val=0.5 fall=1 targ err_step16 val=0.01 cross=last
meas tran held16_t90 trig v(asleep) val=0.5 fall=1 targ err_held16 val=0.1 cross=last
meas tran held16_t99 trig v(asleep) val=0.5 fall=1 targ err_held16 val=0.01 cross=last

* charge from each ideal source, as a mean current over the precharge window
meas tran pre_charge integ i(vpmeter)
meas tran stiff_charge integ i(vsmeter)
let pre_mean_current=pre_charge/tprecharge
let stiff_mean_current=stiff_charge/tprecharge
print pre_mean_current stiff_mean_current

* charge the held bank puts into its output beyond the final current
let excess_stiff=(-i(vsout) - $fs)*v(awake)
meas tran stiff_excess_charge integ excess_stiff

* largest excursion of the held line
meas tran hold_line_max max v(hline)
let hold_kick=hold_line_max - $vl
print hold_kick
.endc
.end
