Bias cell start-up with enable high from the first instant

* Every node starts where the initial conditions put it (uic), so the start-up
* circuit sees no enable edge. The state is set by the runner.

.param stop=2u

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
vgib gm_ib gib 0
xmb gib gib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2
vgit gm_it git 0
xmt git git vss vss sky130_fd_pr__nfet_01v8 w=8 l=2

xbias en ready dac dac_p ladder ota_ibn ota_ibp gm_ib gm_it vdd vss bias

* INITIAL STATE

.control
tran 0.1n 2u uic
meas tran reference find i(vdac) at=1.95u
meas tran shift find i(vgit) at=1.95u
meas tran ready_final find v(ready) at=1.95u
let reference_error = abs(i(vdac) / reference - 1)
meas tran t_reference when reference_error=0.01 cross=last
let reference_ua = reference * 1e6
let shift_ua = shift * 1e6
let reference_settle_ns = t_reference * 1e9
print reference_ua shift_ua ready_final reference_settle_ns
.endc
.end
