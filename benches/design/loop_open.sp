Behavioural loop filter driven open-loop by a recorded code stream
* Filled in by benches/design/loop_settings.tcl.
.include @FILTER@
@OPTIONS@

* INPUT
vu u 0 sin(0 @AMPLITUDE@ @FREQUENCY@)

* DAC LEVEL
* The recorded codes, with 1 ps edges centred on the latch edges.
vdac vdac 0 pwl(
@PWL@
+ )

* CLOCK
* Drives nothing. Its edges put a time point on every sampling edge.
vclk clk 0 pulse(0 1 0 1p 1p {ts/2-1p} {ts})

.control
save x1 x2 y
@TRAN@
rusage everything
linearize x1 x2 y
set wr_singlescale
set wr_vecnames
wrdata states.dat x1 x2 y
.endc
.end
