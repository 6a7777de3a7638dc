* comparator decision split into its stages, 10 mV input, nominal models
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/comparator.spice
.temp 27

.param vdd=1.8 vcm=0.9 input=10m
.csparam supply={vdd}

vdd vdd 0 {vdd}
* en rises before the first clock edge, so that the SR latch starts with q low.
ven en 0 pwl(0 0 1n 0 1.05n {vdd})
vclk clk 0 pulse(0 {vdd} 2n 50p 50p 7.76n 15.625n)
vinp inp 0 {vcm + input/2}
vinn inn 0 {vcm - input/2}

xdut inp inn clk en q qb vdd 0 comparator

* The clock source drives the gated clock pin. Inner nets are probed by name:
* the schematic's as xdut.NET, the flat extracted netlist keeps the same names.
.control
set noaskquit
set num_threads=1
tran 5p 10n
let half = supply/2
meas tran clock when v(clk)=half rise=1
meas tran latched when v(xdut.outn)=half fall=1
meas tran buffered when v(xdut.sn)=half rise=1
meas tran decided when v(q)=half rise=1
let latch_ns = (latched - clock)*1e9
let buffer_ns = (buffered - latched)*1e9
let sr_ns = (decided - buffered)*1e9
let total_ns = (decided - clock)*1e9
echo "latch_ns = $&latch_ns"
echo "buffer_ns = $&buffer_ns"
echo "sr_ns = $&sr_ns"
echo "total_ns = $&total_ns"
.endc
.end
