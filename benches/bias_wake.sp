Bias cell wake-up from enable, ready detector and final currents

* The receivers are the diodes that take each current in the stage: the OTA's
* BN and BP, the unit transconductor's MB and MT. dac and ladder go into
* sources at a diode's voltage, and dac_p into 0.65 V, where the DAC's short
* nfet diode sits at tt.

.param start=100n edge=100p
.csparam supply={vdd}

* SUPPLIES AND ENABLE
vsupply vdd 0 {vdd}
vground vss 0 0
venable en 0 pwl(0 0 {start} 0 {start + edge} {vdd})

* RECEIVERS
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

* MATCHED RESISTOR
* R3's geometry, so reference times its resistance is the full-scale voltage
* that the DAC and ladder see across a matched resistor.
vmatched matched 0 1
xm0 matched m1 vss sky130_fd_pr__res_high_po_0p35 l=35
xm1 m1 m2 vss sky130_fd_pr__res_high_po_0p35 l=35
xm2 m2 m3 vss sky130_fd_pr__res_high_po_0p35 l=35
xm3 m3 vss vss sky130_fd_pr__res_high_po_0p35 l=35

.control
tran 0.1n 1.5u
let half = supply / 2
meas tran t_enable when v(en)=half rise=1
meas tran t_ready when v(ready)=half rise=1
meas tran reference find i(vdac) at=1.45u
meas tran dac_p find i(vdacp) at=1.45u
meas tran shift find i(vgit) at=1.45u
meas tran ota_n find i(vibn) at=1.45u
meas tran ota_p find i(vibp) at=1.45u
meas tran gm_bias find i(vgib) at=1.45u
meas tran supply_mean avg i(vsupply) from=1.3u to=1.45u
meas tran matched_current find i(vmatched) at=1.45u
let reference_error = abs(i(vdac) / reference - 1)
let shift_error = abs(i(vgit) / shift - 1)
meas tran t_reference when reference_error=0.01 cross=last
meas tran t_shift when shift_error=0.02 cross=last
meas tran at_ready find i(vdac) when v(ready)=half rise=1
let ready_ns = (t_ready - t_enable) * 1e9
let reference_settle_ns = (t_reference - t_enable) * 1e9
let shift_settle_ns = (t_shift - t_enable) * 1e9
let ready_level = at_ready / reference
let reference_ua = reference * 1e6
let dac_p_ua = dac_p * 1e6
let dac_p_ratio = dac_p / reference
let shift_ua = shift * 1e6
let ota_n_ua = ota_n * 1e6
let ota_p_ua = ota_p * 1e6
let gm_bias_ua = gm_bias * 1e6
let supply_ua = -supply_mean * 1e6
let matched_kohm = -1e-3 / matched_current
let fullscale_v = -reference / matched_current
print ready_ns ready_level reference_settle_ns shift_settle_ns reference_ua dac_p_ua dac_p_ratio matched_kohm fullscale_v shift_ua ota_n_ua ota_p_ua gm_bias_ua supply_ua
.endc
.end
