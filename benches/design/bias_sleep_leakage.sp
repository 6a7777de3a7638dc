* bias operating point with enable low, for the leakage tally
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include cells/bias.spice
.temp 85

vdd vdd 0 1.95
ven en 0 0
* The receivers hold each output where it sits in the stage: diodes of the OTA
* and the unit, the DAC and ladder references near a diode's voltage, and
* dac_p at the DAC's short nfet diode, 0.65 V at tt.
vdac dac 0 0.7
vdacp dac_p 0 0.65
vladder ladder 0 0.7
xbn ota_ibn ota_ibn 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
xbp ota_ibp ota_ibp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1
xmb gm_ib gm_ib 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2
xmt gm_it gm_it 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2

xdut en ready dac dac_p ladder ota_ibn ota_ibp gm_ib gm_it vdd 0 bias
.end
