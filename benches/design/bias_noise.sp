Noise of the bias cell's dac output current

* The dac pin sits on a 0.7 V source as in the wake deck. hsense turns the
* current through that source into a voltage of 1 V per uA, so the output noise
* spectrum reads in uA per root hertz.

vsupply vdd 0 dc {vdd} ac 1
vground vss 0 0
venable en 0 {vdd}

vdac dac 0 0.7
hsense sense 0 vdac 1e6
vdacp dac_p 0 0.65
vladder ladder 0 0.7
vibn ota_ibn ibn 0
xbn ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
vibp ibp ota_ibp 0
xbp ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1
vgib gm_ib gib 0
xmb gib gib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2
vgit gm_it git 0
xmt git git vss vss sky130_fd_pr__nfet_01v8 w=8 l=2

xbias en ready dac dac_p ladder ota_ibn ota_ibp gm_ib gm_it vdd vss bias

.control
op
let reference_ua = i(vdac) * 1e6
print reference_ua
noise v(sense) vsupply dec 20 1k 100meg
setplot noise2
let total_ua = onoise_total
print total_ua
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end
