Front-end OTA loop gain, unity-gain bench against the active-RC integrator
.param fp2=350meg a0=1e4                ; non-dominant pole, 80 dB DC gain
.param cload=2.2p cin=0.3p              ; unity-gain bench load, OTA input
.param rin=20k c1=2.2p cgm=0.3p         ; integrator, one side
.param cextra=0                         ; added integrator output load, swept below
.param fu=200meg
.param twopi=6.283185307

* gm sets the unity-gain bench crossover to fu, with the input capacitance on the output and the second pole counted
.param gm={twopi*fu*(cload+cin)*sqrt(1+(fu/fp2)**2)}
.csparam gm={gm}

* OTA MACROMODEL
.subckt ota control out
gpre 0 pole control 0 1
rpole pole 0 1
cpole pole 0 {1/(twopi*fp2)}
gout out 0 pole 0 {gm}
rout out 0 {a0/gm}
.ends

* Each OTA is controlled by its own test source instead of its input, which gives the exact return ratio T = -v(input)/v(test).

* UNITY-GAIN BENCH
vtesta testa 0 dc 0 ac 1
xotaa testa outa ota
cloada outa 0 {cload}
cina outa 0 {cin}

* INTEGRATOR
vtestb testb 0 dc 0 ac 1
xotab testb outb ota
rinb inb 0 {rin}
c1b outb inb {c1}
cinb inb 0 {cin}
cgmb outb 0 {cgm}
cextrab outb 0 {cextra}

.control
print gm
ac dec 200 1k 10g
let loop_bench=-v(outa)/v(testa)
let loop_integrator=-v(inb)/v(testb)
let bench_db=db(loop_bench)
let bench_phase=180/pi*cph(loop_bench)
let integrator_db=db(loop_integrator)
let integrator_phase=180/pi*cph(loop_integrator)
meas ac bench_dc_db find bench_db at=1k
meas ac bench_ugf when bench_db=0
meas ac bench_phase_ugf find bench_phase at=bench_ugf
let bench_pm=180+bench_phase_ugf
meas ac integrator_peak_db max integrator_db
meas ac integrator_ugf when integrator_db=0 fall=last
meas ac integrator_phase_ugf find integrator_phase at=integrator_ugf
let integrator_pm=180+integrator_phase_ugf
print bench_pm integrator_pm

* extra integrator load
foreach extra 0.5p 1p 1.5p 2p 3p
  alterparam cextra=$extra
  reset
  ac dec 200 1k 10g
  let loop_integrator=-v(inb)/v(testb)
  let integrator_db=db(loop_integrator)
  let integrator_phase=180/pi*cph(loop_integrator)
  meas ac integrator_ugf when integrator_db=0 fall=last
  meas ac integrator_phase_ugf find integrator_phase at=integrator_ugf
  let integrator_pm=180+integrator_phase_ugf
  echo cextra $extra
  print integrator_pm
end
.endc
.end
