* comparator input-referred offset, one mismatch seed, bisection on the differential input
.option seed=1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include cells/comparator.spice
.temp 27

.param vdd=1.8 vcm=0.9 period=15.625n
.param tswitch=12n

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2n 50p 50p {period/2-50p} {period})

* INPUT
* The first clock period sets the SR latch with the preset input, the second one
* decides on the test input, so each run starts from a known previous decision.
vpreset preset 0 -40m
vtest test 0 0
binp inp 0 v = vcm + 0.5*(v(preset) + (v(test)-v(preset))*min(max((time-tswitch)/1n, 0), 1))
binn inn 0 v = vcm - 0.5*(v(preset) + (v(test)-v(preset))*min(max((time-tswitch)/1n, 0), 1))

xdut inp inn clk en q qb vdd 0 comparator

.control
set noaskquit
set num_threads=1
let trips = vector(2)
let presets = vector(2)
let presets[0] = -0.04
let presets[1] = 0.04
let side = 0
while side < 2
  let low = -0.04
  let high = 0.04
  alter vpreset dc = presets[side]
  let step = 0
  while step < 10
    let middle = (low + high)/2
    alter vtest dc = middle
    tran 20p 24.6n
    let last = length(time) - 1
    if v(q)[last] > v(qb)[last]
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  let trips[side] = (low + high)/2
  let side = side + 1
end
let up = trips[0]*1000
let down = trips[1]*1000
let offset = (up + down)/2
let hysteresis = up - down
echo "trip_up_mv = $&up"
echo "trip_down_mv = $&down"
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hysteresis"
.endc
.end
