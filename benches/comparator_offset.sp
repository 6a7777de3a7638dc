Comparator input offset by bisection of the two trip points

* The offset is the mean of the rising and falling trip points of inp - inn,
* less vth. A positive offset means that q goes high only above vth, so a source
* of +V in series with the comparator's inp moves the offset by -V.

.param vth=0 vcm=0.9 span=32m halvings=8
.param period={1/64meg} edge=100p start=1n
.param switch={start + period/2 + edge + 1n}
.param before={start + period} stop={start + 1.5*period}
.csparam supply={vdd} threshold={vth} span={span} halvings={halvings}
.csparam tmax={period/16} before={before} stop={stop}

* SUPPLIES AND CLOCK
vsupply vdd 0 {vdd}
vground vss 0 0
venable en 0 {vdd}
vclock clk 0 pulse(0 {vdd} {start} {edge} {edge} {period/2 - edge} {period})

* INPUT
* The first rising edge decides on the preset input, which sets the old decision
* in the SR latch. The input then moves to the test value while the clock is
* low, and the second rising edge decides on it.
vcommon cm 0 {vcm}
vpreset preset 0 {vth - span}
vtest test 0 {vth}
vselect select 0 pwl(0 0 {switch} 0 {switch + 1n} 1)
bdiff diff 0 v = v(preset) + (v(test) - v(preset)) * v(select)
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

* COMPARATOR
xdut inp inn clk en q qb vdd vss comparator
cq q 0 2f
cqb qb 0 2f

* With the default trtol the steps grow so long while the latch regenerates that
* outn and outp can sit at the metastable point for a whole clock phase, and
* decisions near a trip go either way.
.options trtol=1

.control
* Vectors made before the first tran live in the constants plot, so they
* survive the destroy after every trial.
let direction = 0
let low = 0
let high = 0
let middle = 0
let count = 0
let old = 0
let new = 0
let newbar = 0
let halving = 0
echo supply $&supply > comparator_offset.txt
echo threshold $&threshold >> comparator_offset.txt

* RISING, THEN FALLING
while direction < 2
  if direction eq 0
    alter vpreset dc = threshold - span
  else
    alter vpreset dc = threshold + span
  end
  let low = threshold - span
  let high = threshold + span
  let halving = 0
  while halving < halvings
    let middle = (low + high) / 2
    alter vtest dc = middle
    tran $&tmax $&stop 0 $&tmax

    * The old decision is q at the last point before the test edge (the mean
    * of time le before, times the length, counts those points). The new one
    * is q and qb at the last point, just before the clock falls.
    let count = floor(mean(time le before) * length(time) + 0.5)
    let old = v(q)[count - 1]
    let count = length(time)
    let new = v(q)[count - 1]
    let newbar = v(qb)[count - 1]
    if direction eq 0
      echo rising $&middle $&old $&new $&newbar >> comparator_offset.txt
    else
      echo falling $&middle $&old $&new $&newbar >> comparator_offset.txt
    end
    if new > newbar
      let high = middle
    else
      let low = middle
    end
    setplot const
    destroy all
    let halving = halving + 1
  end
  let direction = direction + 1
end
.endc

.end
