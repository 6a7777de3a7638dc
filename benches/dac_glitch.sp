DAC switching glitch charge per transition

* Bit 3 of both DACs toggles every period while the other bits hold the mid
* code. The drive is a complementary pair of 100 ps ramps that cross at half
* the supply, standing in for the latch outputs. The glitch charge is the
* differential output charge over one period after a crossing, less what an
* ideal step at the crossing would give.

.param vcm=0.9 period={1/64meg} edge=100p start=20n
.csparam supply={vdd} period={period} start={start} edge={edge}

* SUPPLIES AND CONTROLS
vsupply vdd 0 {vdd}
vground vss 0 0
venable en 0 {vdd}
vready ready 0 {vdd}

* REFERENCES
* Ideal currents at the bias's tt values, since the glitch does not depend on
* the reference's accuracy.
iref_n vdd ref_n 8.24u
iref_p vdd ref_p 8.24u

* CODE
vd0 d0 0 {vdd}
vd1 d1 0 0
vd2 d2 0 {vdd}
vd4 d4 0 0
vd5 d5 0 {vdd}
vd6 d6 0 0
vb0 db0 0 0
vb1 db1 0 {vdd}
vb2 db2 0 0
vb4 db4 0 {vdd}
vb5 db5 0 0
vb6 db6 0 {vdd}
vd3 d3 0 pulse(0 {vdd} {start} {edge} {edge} {period - edge} {2 * period})
vb3 db3 0 pulse({vdd} 0 {start} {edge} {edge} {period - edge} {2 * period})

* OUTPUTS
v1p i1p 0 {vcm}
v1n i1n 0 {vcm}
v2p i2p 0 {vcm}
v2n i2n 0 {vcm}

xdac en ready ref_n ref_p d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 i1p i1n i2p i2n vdd vss dac

.control
* gear, because trapezoidal integration gives the 20 um sources a slow false tail
option method=gear
let stop = start + 5 * period
tran 5p $&stop
let out1 = i(v1p) - i(v1n)
let out2 = i(v2p) - i(v2n)

* third edge rises and fourth falls, after two settling edges
let guard = 1n
let rise_from = start + 2 * period - guard
let fall_from = start + 3 * period - guard
let fall_to = start + 4 * period - guard
let high_to = start + 3 * period
let high_from = high_to - 2n
let low_to = start + 4 * period
let low_from = low_to - 2n
let cross_rise = start + 2 * period + edge / 2
let cross_fall = start + 3 * period + edge / 2
meas tran high1 avg out1 from=$&high_from to=$&high_to
meas tran low1 avg out1 from=$&low_from to=$&low_to
meas tran high2 avg out2 from=$&high_from to=$&high_to
meas tran low2 avg out2 from=$&low_from to=$&low_to
meas tran rise1 integ out1 from=$&rise_from to=$&fall_from
meas tran fall1 integ out1 from=$&fall_from to=$&fall_to
meas tran rise2 integ out2 from=$&rise_from to=$&fall_from
meas tran fall2 integ out2 from=$&fall_from to=$&fall_to

* ideal step at the crossing: low before it and high after it, or the reverse
let ideal_rise1 = low1 * (cross_rise - rise_from) + high1 * (fall_from - cross_rise)
let ideal_fall1 = high1 * (cross_fall - fall_from) + low1 * (fall_to - cross_fall)
let ideal_rise2 = low2 * (cross_rise - rise_from) + high2 * (fall_from - cross_rise)
let ideal_fall2 = high2 * (cross_fall - fall_from) + low2 * (fall_to - cross_fall)
let glitch_rise_fc = (rise1 - ideal_rise1) * 1e15
let glitch_fall_fc = (fall1 - ideal_fall1) * 1e15
let dac2_glitch_rise_fc = (rise2 - ideal_rise2) * 1e15
let dac2_glitch_fall_fc = (fall2 - ideal_fall2) * 1e15

* Equal and opposite charges on the two edges are a delay of the whole step.
* Only their sum depends on the code, and it is held to 0.1 % of the step's
* charge over a period, the error of a unit off by 0.1 %.
let worse1 = abs(glitch_rise_fc) >= abs(glitch_fall_fc)
let worse2 = abs(dac2_glitch_rise_fc) >= abs(dac2_glitch_fall_fc)
let glitch_fc = worse1 * abs(glitch_rise_fc) + (1 - worse1) * abs(glitch_fall_fc)
let dac2_glitch_fc = worse2 * abs(dac2_glitch_rise_fc) + (1 - worse2) * abs(dac2_glitch_fall_fc)
let step_ua = abs(high1 - low1) * 1e6
let step2_ua = abs(high2 - low2) * 1e6
let step_charge_fc = step_ua * period * 1e9
let step2_charge_fc = step2_ua * period * 1e9
let delay_ps = abs(glitch_rise_fc - glitch_fall_fc) / 2 / step_ua * 1e3
let dac2_delay_ps = abs(dac2_glitch_rise_fc - dac2_glitch_fall_fc) / 2 / step2_ua * 1e3
let asymmetry_pct = abs(glitch_rise_fc + glitch_fall_fc) / step_charge_fc * 100
let dac2_asymmetry_pct = abs(dac2_glitch_rise_fc + dac2_glitch_fall_fc) / step2_charge_fc * 100
print glitch_rise_fc glitch_fall_fc glitch_fc delay_ps asymmetry_pct dac2_glitch_rise_fc dac2_glitch_fall_fc dac2_glitch_fc dac2_delay_ps dac2_asymmetry_pct step_ua step_charge_fc
.endc
.end
