Drain step on single long nfets, trapezoidal against gear integration

* Each length has a stepped device and a static copy with its drain held at
* 0.9 V, so the ratio of their currents is 1 once the step is over. The gate
* sits on an ideal 1.04 V (gn at tt). Without TMAX the step is capped at TSTEP,
* here 100 ps or 1 ns.
.param gate=1.04 step=10n edge=100p

vgate g 0 {gate}
vdrain d 0 pwl(0 0 {step} 0 {step + edge} 0.9)
vstatic s 0 0.9

.subckt pair d s g length=1
xstep d g 0 0 sky130_fd_pr__nfet_01v8 w=3 l={length}
xstatic s g 0 0 sky130_fd_pr__nfet_01v8 w=3 l={length}
.ends

* LENGTHS
vstep1 d d1 0
vstatic1 s s1 0
x1 d1 s1 g pair length=1
vstep2 d d2 0
vstatic2 s s2 0
x2 d2 s2 g pair length=2
vstep4 d d4 0
vstatic4 s s4 0
x4 d4 s4 g pair length=4
vstep8 d d8 0
vstatic8 s s8 0
x8 d8 s8 g pair length=8
vstep12 d d12 0
vstatic12 s s12 0
x12 d12 s12 g pair length=12
vstep20 d d20 0
vstatic20 s s20 0
x20 d20 s20 g pair length=20

.control
foreach method trap gear
  option method = $method
  foreach cap 100p 1n
    tran $cap 1.2u
    foreach length 1 2 4 8 12 20
      let ratio = i(vstep$length) / i(vstatic$length)
      let error = abs(ratio - 1)
      meas tran {$method}_{$cap}_l{$length}_100ns find ratio at=110n
      meas tran {$method}_{$cap}_l{$length}_1us find ratio at=1.01u
      meas tran {$method}_{$cap}_l{$length}_peak max error from=110n to=1.01u
      meas tran {$method}_{$cap}_l{$length}_mean avg ratio from=110n to=1.01u
    end
  end
end
.endc
.end
