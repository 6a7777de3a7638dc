* comparator decision time and supply current, nominal models
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/comparator.spice
.temp 27

.param vdd=1.8 vcm=0.9 period=15.625n
.param first=2n small=1m large=10m
.csparam period={period} first={first} supply={vdd}

* SUPPLY AND CLOCK
* The clock source drives the comparator's clock pin directly: the gated clock of the
* quantizer for the current cell, the ungated clock for a cell with its own gate.
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk 0 pulse(0 {vdd} {first} 50p 50p {period/2-50p} {period})

* INPUT
* The sign alternates every period so that q toggles on each decision: periods 1 to 4
* carry the small input, periods 5 to 8 the large one. Steps fall in the reset phase.
vdiff diff 0 pwl(0 {-small}
+ {first+0.75*period} {-small} {first+0.75*period+0.5n} {small}
+ {first+1.75*period} {small} {first+1.75*period+0.5n} {-small}
+ {first+2.75*period} {-small} {first+2.75*period+0.5n} {small}
+ {first+3.75*period} {small} {first+3.75*period+0.5n} {-large}
+ {first+4.75*period} {-large} {first+4.75*period+0.5n} {large}
+ {first+5.75*period} {large} {first+5.75*period+0.5n} {-large}
+ {first+6.75*period} {-large} {first+6.75*period+0.5n} {large})
binp inp 0 v = vcm + 0.5*v(diff)
binn inn 0 v = vcm - 0.5*v(diff)

xdut inp inn clk en q qb vdd 0 comparator

.control
set noaskquit
set num_threads=1
tran 10p 130n
let half = supply/2
let edge = first + 25p
let worst_small = 0
let worst_large = 0
let late = 0
let index = 1
while index < 8
  let start = edge + index*period
  let stop = start + period/2
  let crossing = 0
  if index % 2
    meas tran crossing when v(q)=half rise=1 td=$&start
  else
    meas tran crossing when v(qb)=half rise=1 td=$&start
  end
  let delay = (crossing - start)*1e9
  if crossing > stop or crossing < start
    let late = late + 1
  end
  if index < 4
    let worst_small = max(worst_small, delay)
  else
    let worst_large = max(worst_large, delay)
  end
  let index = index + 1
end
let from_small = edge + period
let to_small = edge + 4*period
let from_large = edge + 4*period
let to_large = edge + 8*period
meas tran charge_small integ i(vdd) from=$&from_small to=$&to_small
meas tran charge_large integ i(vdd) from=$&from_large to=$&to_large
let current_small = -charge_small/(to_small - from_small)*1e6
let current_large = -charge_large/(to_large - from_large)*1e6
* The charge that the clock driver delivers from its supply while the clock is high
let clock_from = first + 4*period - 0.1e-9
let clock_to = first + 4.5*period - 0.1e-9
meas tran clock_charge integ i(vclk) from=$&clock_from to=$&clock_to
let clock_current = -clock_charge/period*1e6
echo "late_decisions = $&late"
echo "decision_small_ns = $&worst_small"
echo "decision_large_ns = $&worst_large"
echo "current_small_ua = $&current_small"
echo "current_large_ua = $&current_large"
echo "clock_current_ua = $&clock_current"
.endc
.end
