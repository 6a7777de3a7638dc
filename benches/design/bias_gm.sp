Unit transconductor biased by the bias cell

* The unit's inputs sit at 0.565 vdd and its outputs are held there, so Gm is
* the slope of the difference of the output currents against the input step.

.param ratio=0.565

vsupply vdd 0 {vdd}
vground vss 0 0
venable en 0 {vdd}

vdac dac 0 0.7
vdacp dac_p 0 0.65
vladder ladder 0 0.7
vibn ota_ibn ibn 0
xbn ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
vibp ibp ota_ibp 0
xbp ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1

xbias en ready dac dac_p ladder ota_ibn ota_ibp gm_ib gm_it vdd vss bias
xunit inp inn outp outn gm_ib gm_it vdd vss gm_unit

* INPUT AND OUTPUTS
vdiff diff 0 0
ecommon common 0 vdd 0 {ratio}
einp inp common diff 0 0.5
einn inn common diff 0 -0.5
voutp outp common 0
voutn outn common 0

* MATCHED RESISTORS
* The unit's shift resistor, four segments of 20 um, and a 20 kohm resistor of
* one segment, each at 1 V.
vshift shift 0 1
xs0 shift s1 vss sky130_fd_pr__res_high_po_0p35 l=20
xs1 s1 s2 vss sky130_fd_pr__res_high_po_0p35 l=20
xs2 s2 s3 vss sky130_fd_pr__res_high_po_0p35 l=20
xs3 s3 vss vss sky130_fd_pr__res_high_po_0p35 l=20
vinput input 0 1
xi0 input vss vss sky130_fd_pr__res_high_po_0p35 l=21.5

.control
dc vdiff -0.02 0.02 0.01
let difference = i(voutp) - i(voutn)
let gm = (difference[4] - difference[0]) / 0.04
let shift_kohm = -1e-3 / i(vshift)[2]
let input_kohm = -1e-3 / i(vinput)[2]
let gm_uav = gm * 1e6
let gm_shift = gm * shift_kohm * 1e3
let gm_input = gm * input_kohm * 1e3
print gm_uav shift_kohm input_kohm gm_shift gm_input
.endc
.end
