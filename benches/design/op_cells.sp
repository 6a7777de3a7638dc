Operating point of the extracted cells under one setting
* Filled in by benches/design/settings_study.tcl.
@MODELS@
.include @OTA@
.include @GM_UNIT@
.include @COMPARATOR@
@OPTIONS@
.param input_cm={0.565*vdd}

vsupply vdd 0 {vdd}

* OTA
* The unity-gain network of the OTA's operating-point bench, level shift ideal.
iibn vdd ibn 10u
iibp ibp 0 10u
xota inp inn outp outn ibn ibp vdd 0 ota
bshiftp inp outn v = 0.9 - 0.5*(v(outp) + v(outn))
bshiftn inn outp v = 0.9 - 0.5*(v(outp) + v(outn))
cloadp outp 0 2.5p
cloadn outn 0 2.5p

* UNIT TRANSCONDUCTOR
* Inputs 10 mV apart and outputs held at the OTA's output common mode.
iib vdd ib 2u
iit vdd it 2u
vunitp unitp 0 {input_cm + 5m}
vunitn unitn 0 {input_cm - 5m}
vunitoutp unitoutp 0 {input_cm}
vunitoutn unitoutn 0 {input_cm}
xunit unitp unitn unitoutp unitoutn ib it vdd 0 gm_unit

* COMPARATOR
* Clock low (reset), enabled, inputs 5 mV apart.
vcomparep comparep 0 0.905
vcomparen comparen 0 0.895
xcompare comparep comparen 0 vdd q qb vdd 0 comparator

.control
op
set wr_singlescale
set wr_vecnames
print all > op.txt
.endc
.end
