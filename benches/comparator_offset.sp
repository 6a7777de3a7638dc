Comparator input offset from a slow differential ramp, up then down

* The offset is the mean of the two trip points of inp - inn, less vth. A
* positive offset means that q goes high only above vth, so a source of +V in
* series with the comparator's inp moves the offset by -V.

.param vth=0 vcm=0.9 span=25m step=0.5m
.param period={1/64meg} edge=100p
.param start={period/2} turn={start + 2*span/step*period} finish={start + 4*span/step*period}
.param stop={finish + 0.75*period}

* SUPPLIES AND CLOCK
vsupply vdd 0 {vdd}
vground vss 0 0
venable en 0 {vdd}
vclock clk 0 pulse(0 {vdd} {start - edge/2} {edge} {edge} {period/2 - edge} {period})

* INPUT RAMP
* Every rising clock edge meets the ramp one step further on, starting at vth - span.
vcommon cm 0 {vcm}
vramp diff 0 pwl(0 {vth - span} {start} {vth - span} {turn} {vth + span} {finish} {vth - span})
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

* The post script reads vth from this node, so that it never assumes a threshold.
vthreshold thr 0 {vth}

* COMPARATOR
xdut inp inn clk en q qb vdd vss comparator
cq q 0 2f
cqb qb 0 2f

* With the default trtol the steps grow so long while the latch regenerates that
* outn and outp can sit at the metastable point for a whole clock phase, and
* decisions near a trip go either way. trtol=1 gave the same trips as tmax=10p to
* within one ramp step, in about a tenth of the time. interp writes the data on
* an even grid of period/16.
.options interp trtol=1
.tran {period/16} {stop}

.control
set wr_singlescale
set wr_vecnames
run
let vd = v(inp) - v(inn)
wrdata comparator_offset.dat vd v(q) v(clk) v(thr)
.endc

.end
