* comparator supply current with enable low, nominal models
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include cells/comparator.spice
.temp 85

.param vdd=1.95 vcm=0.9 period=15.625n
.param from={2n+2.75*period} to={2n+7.75*period}
.csparam from={from} to={to} supply={vdd}

vdd vdd 0 {vdd}
ven en 0 0
* The quantizer's shared gate holds the gated clock low while en is low.
vclk clk 0 dc 0
* The inputs keep moving, as the summing node may while asleep.
vinp inp 0 dc {vcm+5m} pulse({vcm+5m} {vcm-5m} 2n 50p 50p {period/2-50p} {period})
vinn inn 0 dc {vcm-5m} pulse({vcm-5m} {vcm+5m} 2n 50p 50p {period/2-50p} {period})

xdut inp inn clk en q qb vdd 0 comparator

* CHARGE METER
* The supply charge is integrated on a small capacitor, because the displacement
* currents of the input steps are far larger than the leakage and a waveform
* integral of i(vdd) is noise.
bmeter 0 charge i = -i(vdd)*(time > from ? 1 : 0)*(time < to ? 1 : 0)
cmeter charge 0 1f
rmeter charge 0 1e15

.control
set noaskquit
set num_threads=1
op
let leakage = -i(vdd)*1e9
echo "leakage_na = $&leakage"
tran 10p 130n
meas tran charge find v(charge) at=$&to
meas tran q_high max v(q) from=$&from to=$&to
meas tran qb_low min v(qb) from=$&from to=$&to
let sleep_current = charge*1e-15/(to - from)*1e9
let q_max = q_high/supply
let qb_min = qb_low/supply
echo "sleep_current_na = $&sleep_current"
echo "q_max_of_vdd = $&q_max"
echo "qb_min_of_vdd = $&qb_min"
.endc
.end
