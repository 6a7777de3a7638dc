* comparator input capacitance at inp in the reset and the decided phase, nominal models
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/comparator.spice
.temp 27

.param vdd=1.8 vcm=0.9 frequency=1meg
.csparam frequency={frequency} supply={vdd}

vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk 0 0
vinp inp 0 dc {vcm+5m} ac 1
vinn inn 0 dc {vcm-5m}

xdut inp inn clk en q qb vdd 0 comparator

.control
set noaskquit
set num_threads=1
ac lin 1 $&frequency $&frequency
let cin_reset = -imag(i(vinp))/(2*pi*frequency)*1e15
echo "cin_reset_ff = $&cin_reset"
alter vclk dc = $&supply
ac lin 1 $&frequency $&frequency
let cin_decided = -imag(i(vinp))/(2*pi*frequency)*1e15
echo "cin_decided_ff = $&cin_decided"
.endc
.end
