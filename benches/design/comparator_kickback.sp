* comparator kickback charge at the inputs per decision, nominal models
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/comparator.spice
.temp 27

.param vdd=1.8 vcm=0.9 period=15.625n first=2n hold=10p
.csparam period={period} first={first} supply={vdd} hold={hold} common={vcm}

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk 0 pulse(0 {vdd} {first} 50p 50p {period/2-50p} {period})

* DRIVEN INPUTS
* Ideal sources, so the charge they deliver is the kickback itself. inp is the
* winning side, so outn falls first.
vinp inp 0 dc {vcm}
vinn inn 0 dc {vcm}
xdut inp inn clk en q qb vdd 0 comparator

* HELD INPUTS
* The same decision with each input held on a large capacitor, which the kickback
* charges by Q/C over one period. The resistors only set the operating point.
vheldp heldp 0 dc {vcm}
vheldn heldn 0 dc {vcm}
rholdp heldp hp 100meg
rholdn heldn hn 100meg
choldp hp 0 {hold}
choldn hn 0 {hold}
xheld hp hn clk en qh qbh vdd 0 comparator

.control
set noaskquit
set num_threads=1
let inputs = vector(2)
let inputs[0] = 1e-3
let inputs[1] = 10e-3
let before = first + 2*period - 0.2e-9
let ending = first + 2.5*period - 0.1e-9
let after = first + 3*period - 0.2e-9
let index = 0
while index < 2
  let differential = inputs[index]
  let plus = common + differential/2
  let minus = common - differential/2
  alter vinp dc = $&plus
  alter vinn dc = $&minus
  alter vheldp dc = $&plus
  alter vheldn dc = $&minus
  tran 10p 52n
  meas tran charge_p integ i(vinp) from=$&before to=$&ending
  meas tran charge_n integ i(vinn) from=$&before to=$&ending
  meas tran reset_p integ i(vinp) from=$&ending to=$&after
  meas tran decided find v(q) at=$&ending
  meas tran held_start find v(hp) at=$&before
  meas tran held_end find v(hp) at=$&ending
  let kick_p = -charge_p*1e15
  let kick_n = -charge_n*1e15
  let returned_p = -reset_p*1e15
  let held_p = -(held_end - held_start)*hold*1e15
  let kick_cm = (kick_p + kick_n)/2
  let kick_diff = kick_p - kick_n
  if index = 0
    echo "kick_p_small_fc = $&kick_p"
    echo "kick_n_small_fc = $&kick_n"
    echo "kick_cm_small_fc = $&kick_cm"
    echo "kick_diff_small_fc = $&kick_diff"
    echo "returned_p_small_fc = $&returned_p"
    echo "held_p_small_fc = $&held_p"
    echo "q_small_v = $&decided"
  else
    echo "kick_p_large_fc = $&kick_p"
    echo "kick_n_large_fc = $&kick_n"
    echo "kick_cm_large_fc = $&kick_cm"
    echo "kick_diff_large_fc = $&kick_diff"
    echo "returned_p_large_fc = $&returned_p"
    echo "held_p_large_fc = $&held_p"
    echo "q_large_v = $&decided"
  end
  destroy all
  let index = index + 1
end
.endc
.end
