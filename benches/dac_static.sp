DAC unit currents and full scale with the bias cell's zero-TC reference

* Every unit is read from the change of the outputs when its bit alone goes
* high, so the figures hold each unit with its own wiring and switches. The
* outputs sit at the integrator's and the summing node's common mode.

.param vcm=0.9
.csparam supply={vdd}

* SUPPLIES AND CONTROLS
vsupply vdd 0 {vdd}
vground vss 0 0
venable en 0 {vdd}

* CODE
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vb0 db0 0 {vdd}
vb1 db1 0 {vdd}
vb2 db2 0 {vdd}
vb3 db3 0 {vdd}
vb4 db4 0 {vdd}
vb5 db5 0 {vdd}
vb6 db6 0 {vdd}

* OUTPUTS
v1p i1p 0 {vcm}
v1n i1n 0 {vcm}
v2p i2p 0 {vcm}
v2n i2n 0 {vcm}

* BIAS
* The bias's other outputs go into sources at their receivers' voltages.
vladder ladder 0 0.7
vibn ota_ibn 0 0.6
vibp ota_ibp 0 1.2
vgib gm_ib 0 0.7
vgit gm_it 0 0.7
xbias en ready dac dac_p ladder ota_ibn ota_ibp gm_ib gm_it vdd vss bias
vrefn dac ref_n 0
vrefp dac_p ref_p 0
xdac en ready ref_n ref_p d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 i1p i1n i2p i2n vdd vss dac

* RIN STAND-IN
* A res_high_po of 20 kohm at tt, so that 14 units times its resistance is the
* differential full scale at the input.
vrin rin 0 1
xrin rin vss vss sky130_fd_pr__res_high_po_0p35 l=19.6

.control
op
* each op opens a new plot, so the first one's values are kept as strings
let ready_v = v(ready)
let base1 = i(v1p) - i(v1n)
let base2 = i(v2p) - i(v2n)
let common_ua = (i(v1p) + i(v1n)) * 1e6
let reference_ua = i(vrefn) * 1e6
let reference_p_ua = i(vrefp) * 1e6
let rin_kohm = -1e-3 / i(vrin)
let supply_ua = -i(vsupply) * 1e6
print ready_v common_ua reference_ua reference_p_ua rin_kohm supply_ua
set base1 = "$&base1"
set base2 = "$&base2"
set reference = "$&reference_ua"
set reference_p = "$&reference_p_ua"
set rin = "$&rin_kohm"
set common = "$&common_ua"
foreach bit 0 1 2 3 4 5 6
  alter vd$bit dc = $&supply
  alter vb$bit dc = 0
  op
  let one = abs(i(v1p) - i(v1n) - $base1) / 4 * 1e6
  let two = abs(i(v2p) - i(v2n) - $base2) / 2 * 1e6
  set unit$bit = "$&one"
  set second$bit = "$&two"
  alter vd$bit dc = 0
  alter vb$bit dc = $&supply
end
compose units values $unit0 $unit1 $unit2 $unit3 $unit4 $unit5 $unit6
compose seconds values $second0 $second1 $second2 $second3 $second4 $second5 $second6
let unit0_ua = units[0]
let unit1_ua = units[1]
let unit2_ua = units[2]
let unit3_ua = units[3]
let unit4_ua = units[4]
let unit5_ua = units[5]
let unit6_ua = units[6]
let unit_ua = mean(units)
let unit_spread_pct = vecmax(abs(units / unit_ua - 1)) * 100
let dac2_unit_ua = mean(seconds)
let dac2_spread_pct = vecmax(abs(seconds / dac2_unit_ua - 1)) * 100
let full_scale_ua = 7 * unit_ua
let full_scale_v = 14 * unit_ua * $rin * 1e-3

* A DAC2 unit is an n source alone, so it gives the n mirror's ratio. The
* common-mode current of DAC1 is seven times the difference of its p and n
* sources, whatever the code.
let ratio_error_pct = abs(3 * dac2_unit_ua / $reference - 1) * 100
let balance_pct = abs($common) / (7 * unit_ua) * 100
print unit0_ua unit1_ua unit2_ua unit3_ua unit4_ua unit5_ua unit6_ua unit_ua unit_spread_pct dac2_unit_ua dac2_spread_pct full_scale_ua full_scale_v ratio_error_pct balance_pct
.endc
.end
