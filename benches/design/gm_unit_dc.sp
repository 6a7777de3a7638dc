Unit transconductor static transfer
.include models.spice
.include netlist.spice
.param input_cm={0.565*vdd} output_cm={0.565*vdd}

vsupply vdd 0 {vdd}
xdut inp inn outp outn ib it vdd 0 gm_unit
iib vdd ib 2u
iit vdd it 2u
vcommon common 0 {input_cm}
vdifference difference 0 0
einp inp common difference 0 0.5
einn inn common difference 0 -0.5
voutp outp 0 {output_cm}
voutn outn 0 {output_cm}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
dc vdifference -0.35 0.35 0.005
let current = i(voutp) - i(voutn)
wrdata transfer.dat current
.endc
.end
