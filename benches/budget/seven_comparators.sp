CI budget stand-in: seven comparators at 64 MHz, one ngspice thread
* Filled in by ::tafso::budget::deck for benches/budget/run.tcl and decisions.tcl.
.lib @LIB@ @CORNER@
.include @NETLIST@
.param vdd=@VDD@ tclk=15.625n
.temp 27
@OPTIONS@

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vclk clk 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})

* SHARED CLOCK GATE
* clkg = clk AND en for all seven comparators, as the quantizer will have it
xgn1 clkb clk gn vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
xgn2 gn en vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
xgp1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15
xgp2 clkb en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15
xgn3 clkg clkb vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15
xgp3 clkg clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8.4 l=0.15

* SLOW SINES
* The seven inputs sweep +-40 mV around the threshold at slightly different rates,
* so that every comparator toggles and no two decide alike.
vip0 inp0 0 sin(0.9 20m 311k 0 0 0)
vin0 inn0 0 sin(0.9 20m 311k 0 0 180)
vip1 inp1 0 sin(0.9 20m 331k 0 0 30)
vin1 inn1 0 sin(0.9 20m 331k 0 0 210)
vip2 inp2 0 sin(0.9 20m 347k 0 0 60)
vin2 inn2 0 sin(0.9 20m 347k 0 0 240)
vip3 inp3 0 sin(0.9 20m 359k 0 0 90)
vin3 inn3 0 sin(0.9 20m 359k 0 0 270)
vip4 inp4 0 sin(0.9 20m 373k 0 0 120)
vin4 inn4 0 sin(0.9 20m 373k 0 0 300)
vip5 inp5 0 sin(0.9 20m 383k 0 0 150)
vin5 inn5 0 sin(0.9 20m 383k 0 0 330)
vip6 inp6 0 sin(0.9 20m 397k 0 0 180)
vin6 inn6 0 sin(0.9 20m 397k 0 0 0)

x0 inp0 inn0 clkg en q0 qb0 vdd vss comparator
x1 inp1 inn1 clkg en q1 qb1 vdd vss comparator
x2 inp2 inn2 clkg en q2 qb2 vdd vss comparator
x3 inp3 inn3 clkg en q3 qb3 vdd vss comparator
x4 inp4 inn4 clkg en q4 qb4 vdd vss comparator
x5 inp5 inn5 clkg en q5 qb5 vdd vss comparator
x6 inp6 inn6 clkg en q6 qb6 vdd vss comparator

* LOADS
* Each output drives about one latch input and some wire.
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f

.control
set num_threads=1
save clk q0 q1 q2 q3 q4 q5 q6
save x0.sn x0.sp x1.sn x1.sp x2.sn x2.sp x3.sn x3.sp x4.sn x4.sp x5.sn x5.sp x6.sn x6.sp
@TRAN@
rusage everything

* The timing run measures a second rising edge on every q, or the timing is of
* a dead circuit. The decisions run is too short for that and writes the
* waveforms instead, from which every decision is checked.
@MEASURE@
@WRITE@
.endc
.end
