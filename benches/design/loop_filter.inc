* Loop filter of the stage from bench elements, differential half circuit.
* Node voltages are per side. One LSB of input, DAC level and quantizer step
* is 0.4/3.5 V per side, so 0 dBFS (0.8 V differential peak) is 3.5 LSB.
* vdac carries the DAC level in LSB (code - 3.5) as a voltage.

* COEFFICIENTS
* Normalised to Ts and to the LSB: the filter from the DAC to y is
* -(kff s + ks c2)/(s^2 + g c2) - k0, with time in periods.
.param kff=1.83
.param ks=4.0
.param c2n=0.25
.param g=0.0516
.param k0=0.79

* PHYSICAL VALUES
.param ts=15.625e-9
.param lsb=0.114285714285714
.param rin=20e3
.param c1=2.2e-12
.param c2=1e-12
.param rsum=20e3
.param x1scale={ts*lsb/(rin*c1)}

* INTEGRATOR 1 (C1, input and DAC1 currents, resonator)
cint1 x1 0 {c1}
gin 0 x1 u 0 {1/rin}
gdac1 x1 0 vdac 0 {lsb/rin}
gres x1 0 x2 0 {g*c1/ts}

* INTEGRATOR 2 (Gm-C, x2 on the same scale as x1)
cint2 x2 0 {c2}
gint2 0 x2 x1 0 {c2n*c2/ts}

* SUMMING NODE (feed-forward from x1, x2 and DAC2 into Rsum)
rsum y 0 {rsum}
gff 0 y x1 0 {kff*lsb/(rsum*x1scale)}
gs 0 y x2 0 {ks*lsb/(rsum*x1scale)}
gdac2 y 0 vdac 0 {k0*lsb/rsum}

.ic v(x1)=0 v(x2)=0
