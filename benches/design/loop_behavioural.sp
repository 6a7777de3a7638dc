Behavioural loop of the stage: ideal integrators, flash quantizer, Ts/2 latch, NRZ DACs
* Filled in by benches/design/loop_settings.tcl.
.include @FILTER@
@OPTIONS@

* INPUT
vu u 0 sin(0 @AMPLITUDE@ @FREQUENCY@)

* CLOCK
* High for the first half of each period. The quantizer samples on the rising
* edge, and the latches pass the code on the falling edge.
vclk clk 0 pulse(0 1 0 1p 1p {ts/2-1p} {ts})
aclock [clk] [clock] clockbridge

* LATCH CLOCK
* The inverse of the clock, 3 ps early, so that the delays of the bridge, the
* latch and the DAC ramp centre every DAC edge on the falling clock edge.
vlatch latchclk 0 pulse(0 1 {ts/2-3p} 1p 1p {ts/2-1p} {ts})
alatchclock [latchclk] [enable] clockbridge

* QUANTIZER
* Thresholds at -3 to 3 LSB. Thermometer bit k is high when y is above the k-th.
vth1 th1 0 {-3*lsb}
vth2 th2 0 {-2*lsb}
vth3 th3 0 {-1*lsb}
vth4 th4 0 0
vth5 th5 0 {1*lsb}
vth6 th6 0 {2*lsb}
vth7 th7 0 {3*lsb}
ecmp1 e1 0 y th1 1
ecmp2 e2 0 y th2 1
ecmp3 e3 0 y th3 1
ecmp4 e4 0 y th4 1
ecmp5 e5 0 y th5 1
ecmp6 e6 0 y th6 1
ecmp7 e7 0 y th7 1
acompare [e1 e2 e3 e4 e5 e6 e7] [c1 c2 c3 c4 c5 c6 c7] comparebridge
asample1 c1 clock null null s1 sb1 sample_high
asample2 c2 clock null null s2 sb2 sample_high
asample3 c3 clock null null s3 sb3 sample_high
asample4 c4 clock null null s4 sb4 sample_high
asample5 c5 clock null null s5 sb5 sample_low
asample6 c6 clock null null s6 sb6 sample_low
asample7 c7 clock null null s7 sb7 sample_low

* LATCHES
* Transparent while the clock is low. They start at code 4 (+0.5 LSB), as the
* exact loop does.
alatch1 s1 enable null null l1 lb1 latch_high
alatch2 s2 enable null null l2 lb2 latch_high
alatch3 s3 enable null null l3 lb3 latch_high
alatch4 s4 enable null null l4 lb4 latch_high
alatch5 s5 enable null null l5 lb5 latch_low
alatch6 s6 enable null null l6 lb6 latch_low
alatch7 s7 enable null null l7 lb7 latch_low

* DAC LEVEL
adac [l1 l2 l3 l4 l5 l6 l7] [b1 b2 b3 b4 b5 b6 b7] dacbridge
bdac vdac 0 v=v(b1)+v(b2)+v(b3)+v(b4)+v(b5)+v(b6)+v(b7)-3.5

.model clockbridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model comparebridge adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
.model sample_high d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=1 rise_delay=1e-12 fall_delay=1e-12)
.model sample_low d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model latch_high d_dlatch(data_delay=1e-12 enable_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=1 rise_delay=1e-12 fall_delay=1e-12)
.model latch_low d_dlatch(data_delay=1e-12 enable_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model dacbridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1e-12 t_fall=1e-12)

.control
save vdac x1 x2 y
@TRAN@
rusage everything

* CODE STREAM
* The run starts one period in, so sample k of the linearised level holds the
* code decided at sampling edge k, latched half a period before. The bridge
* levels are not exact integers, so the sum is rounded.
linearize vdac
let code = floor(v(vdac) + 4)
set wr_singlescale
set wr_vecnames
wrdata codes.dat code
.endc
.end
