Unit transconductor characterisation
.include models.spice
.include netlist.spice
.param amplitude=0.3 input_cm={0.565*vdd} output_cm={0.565*vdd} ib=2u it=2u

vsupply vdd 0 {vdd}
xdut inp inn outp outn ib it vdd 0 gm_unit
iib vdd ib {ib}
iit vdd it {it}
vinp inp 0 dc {input_cm} ac 0.5 sin({input_cm} {amplitude/2} 1meg)
vinn inn 0 dc {input_cm} ac 0.5 180 sin({input_cm} {-amplitude/2} 1meg)
voutp outp 0 {output_cm} ac 0
voutn outn 0 {output_cm}

.control
set noaskquit

* OPERATING POINT
op
let supply_ua = -i(vsupply)*1e6
let output_cm_ua = (i(voutp) + i(voutn))*1e6
let offset_ua = (i(voutp) - i(voutn))*1e6
print supply_ua output_cm_ua offset_ua

* TRANSCONDUCTANCE AND OUTPUT RESISTANCE
ac lin 1 1k 1k
let gm_uav = real(i(voutp) - i(voutn))*1e6
print gm_uav
set gm_low = $&gm_uav
ac dec 20 1k 2g
let gm_ratio = abs(i(voutp) - i(voutn))*1e6/$gm_low
let gm_phase = 180/pi*cph(i(voutp) - i(voutn))
meas ac ratio_64meg find gm_ratio at=64meg
meas ac phase_64meg_deg find gm_phase at=64meg
meas ac ratio_low min gm_ratio from=1meg to=500meg
meas ac ratio_high max gm_ratio from=1meg to=500meg
alter vinp ac 0
alter vinn ac 0
alter voutp ac 1
ac lin 1 1k 1k
let rout_mohm = 1/real(i(voutp))*1e-6
print rout_mohm

* HD3 AGAINST AMPLITUDE
foreach amplitude 0.1 0.2 0.25 0.3
  alterparam amplitude=$amplitude
  reset
  tran 1n 3u 1u 1n
  let difference = i(voutp) - i(voutn)
  fourier 1meg difference
end
.endc
.end
