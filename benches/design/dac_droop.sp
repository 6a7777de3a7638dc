DAC gate lines: leakage in sleep, capacitance and the DAC1 current's sensitivity

* The runner brings gn and gp out as the last two pins of its copy of the DAC.
* Each line meets its source only through rlinen or rlinep, which stay at
* 1e18 ohm (open) until the line is to be forced. A forced line sees 1 ohm
* while awake, where the diode loads it with 30 to 60 uS, and 1 kohm asleep,
* where a smaller resistor would round the fA of leakage away.
.option method=gear reltol=1e-4
.param gmin_low=1e-18
.csparam gmin_low={gmin_low}

* SUPPLIES AND ENABLE
vsupply vdd 0 {vdd}
vground vss 0 0
venable en 0 {vdd}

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
xdac en ready ref_n ref_p d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 i1p i1n i2p i2n vdd vss gn gp dac
vi1p i1p 0 0.9
vi1n i1n 0 0.9
vi2p i2p 0 0.9
vi2n i2n 0 0.9

* LINE SOURCES
rlinen gn linen 1e18
vlinen linen 0 dc 0 ac 0
rlinep gp linep 1e18
vlinep linep 0 dc 0 ac 0

.control
let step = 1m
let omega = 2 * pi * 1k

* awake, lines free
op
let dac1 = i(vi1n) - i(vi1p)
let awake_gn = v(gn)
let awake_gp = v(gp)
let dac1_ua = dac1 * 1e6
set dac1_awake = "$&dac1"
set line_n = "$&awake_gn"
set line_p = "$&awake_gp"
print awake_gn awake_gp dac1_ua

* gn forced: sensitivity, capacitance and diode conductance
alter rlinen = 1
alter vlinen dc = $line_n
op
let forced_n_ua = (i(vi1n) - i(vi1p)) * 1e6
print forced_n_ua
let forced_gn = v(gn)
set forced_gn = "$&forced_gn"
alter vlinen dc = $line_n + $&step
op
let sensitivity_n = ((i(vi1n) - i(vi1p)) / $dac1_awake - 1) / (v(gn) - $forced_gn)
print sensitivity_n
alter vlinen dc = $line_n
alter vlinen ac = 1
ac lin 1 1k 1k
let awake_c_n_pf = imag(-i(vlinen)) / omega * 1e12
let diode_g_n_us = real(-i(vlinen)) * 1e6
let recovery_n_ns = awake_c_n_pf / diode_g_n_us * 1e3
print awake_c_n_pf diode_g_n_us recovery_n_ns
alter vlinen ac = 0
alter rlinen = 1e18

* gp forced
alter rlinep = 1
alter vlinep dc = $line_p
op
let forced_p_ua = (i(vi1n) - i(vi1p)) * 1e6
print forced_p_ua
let forced_gp = v(gp)
set forced_gp = "$&forced_gp"
alter vlinep dc = $line_p + $&step
op
let sensitivity_p = ((i(vi1n) - i(vi1p)) / $dac1_awake - 1) / (v(gp) - $forced_gp)
print sensitivity_p
alter vlinep dc = $line_p
alter vlinep ac = 1
ac lin 1 1k 1k
let awake_c_p_pf = imag(-i(vlinep)) / omega * 1e12
let diode_g_p_us = real(-i(vlinep)) * 1e6
let recovery_p_ns = awake_c_p_pf / diode_g_p_us * 1e3
print awake_c_p_pf diode_g_p_us recovery_p_ns
alter vlinep ac = 0

* asleep, both lines forced at their awake voltages
* leak is the current that the circuit drives into a line. ngspice's default
* gmin of 1e-12 S across every junction leaks more than the hold switches'
* own junctions (about 0.9 pA against 50 to 300 fA at 85 C), so the leakage
* is read again with gmin lowered in two steps, which the operating point
* needs to converge. floor is what the low gmin itself puts into the line.
alter rlinen = 1k
alter rlinep = 1k
alter venable dc = 0
op
let leak_n_gmin_fa = i(vlinen) * 1e15
let leak_p_gmin_fa = i(vlinep) * 1e15
print leak_n_gmin_fa leak_p_gmin_fa
alter vlinen ac = 1
ac lin 1 1k 1k
let sleep_c_n_pf = imag(-i(vlinen)) / omega * 1e12
print sleep_c_n_pf
alter vlinen ac = 0
alter vlinep ac = 1
ac lin 1 1k 1k
let sleep_c_p_pf = imag(-i(vlinep)) / omega * 1e12
print sleep_c_p_pf
alter vlinep ac = 0
option gmin = 1e-15
option abstol = 1e-18
op
option gmin = $&gmin_low
op
let leak_n_fa = i(vlinen) * 1e15
let leak_p_fa = i(vlinep) * 1e15
let floor_n_fa = gmin_low * v(gn) * 1e15
let floor_p_fa = gmin_low * v(gp) * 1e15
print leak_n_fa leak_p_fa floor_n_fa floor_p_fa
.endc
.end
