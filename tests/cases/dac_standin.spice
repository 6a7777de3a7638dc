* Behavioural stand-ins for the bias and the DAC, whose figures are known, for
* the arithmetic of benches/dac_static.sp and benches/dac_glitch.sp.

* The bias sources 8.4 uA into the DAC's n reference and 8.1 uA into its p
* reference, and is ready at once.
.subckt bias en ready dac dac_p ladder ota_ibn ota_ibp gm_ib gm_it vdd vss
iout_n vdd dac 8.4u
iout_p vdd dac_p 8.1u
eready ready vss vdd vss 1
.ends bias

* DAC1 unit k sinks n_k from one side and sources p_k into the other, with
* n_k = 2.8 uA + 2k nA and p_k = 2.8 uA - 2k nA, so the unit (their mean) is
* 2.8 uA for every k but 3, which carries 2.81 uA. DAC2 unit k sinks 2.7 uA
* + k nA, and a return of 9.5 uA feeds each side. Bit 3 of DAC1 passes a
* 50 ps time constant, and its rising edges alone add 0.35 fC into i1n.
.subckt dac en ready ref_n ref_p d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 i1p i1n i2p i2n vdd vss
rref_n ref_n vss 100k
rref_p ref_p vss 100k
ebit3 x3 vss d3 vss 1
rbit3 x3 f3 1k
cbit3 f3 vss 50f
b1p i1p vss i = v(d0)/v(vdd)*2.800u - (1-v(d0)/v(vdd))*2.800u 
+ + v(d1)/v(vdd)*2.802u - (1-v(d1)/v(vdd))*2.798u + v(d2)/v(vdd)*2.804u - (1-v(d2)/v(vdd))*2.796u 
+ + v(f3)/v(vdd)*2.816u - (1-v(f3)/v(vdd))*2.804u + v(d4)/v(vdd)*2.808u - (1-v(d4)/v(vdd))*2.792u 
+ + v(d5)/v(vdd)*2.810u - (1-v(d5)/v(vdd))*2.790u + v(d6)/v(vdd)*2.812u - (1-v(d6)/v(vdd))*2.788u 
b1n i1n vss i = (1-v(d0)/v(vdd))*2.800u - v(d0)/v(vdd)*2.800u 
+ + (1-v(d1)/v(vdd))*2.802u - v(d1)/v(vdd)*2.798u + (1-v(d2)/v(vdd))*2.804u - v(d2)/v(vdd)*2.796u 
+ + (1-v(f3)/v(vdd))*2.816u - v(f3)/v(vdd)*2.804u + (1-v(d4)/v(vdd))*2.808u - v(d4)/v(vdd)*2.792u 
+ + (1-v(d5)/v(vdd))*2.810u - v(d5)/v(vdd)*2.790u + (1-v(d6)/v(vdd))*2.812u - v(d6)/v(vdd)*2.788u 
bcharge i1n vss i = -0.35f / v(vdd) * max(ddt(v(d3)), 0)
b2p i2p vss i = v(d0)/v(vdd)*2.700u + v(d1)/v(vdd)*2.701u + v(d2)/v(vdd)*2.702u 
+ + v(d3)/v(vdd)*2.703u + v(d4)/v(vdd)*2.704u + v(d5)/v(vdd)*2.705u + v(d6)/v(vdd)*2.706u - 9.5u
b2n i2n vss i = (1-v(d0)/v(vdd))*2.700u + (1-v(d1)/v(vdd))*2.701u + (1-v(d2)/v(vdd))*2.702u 
+ + (1-v(d3)/v(vdd))*2.703u + (1-v(d4)/v(vdd))*2.704u + (1-v(d5)/v(vdd))*2.705u 
+ + (1-v(d6)/v(vdd))*2.706u - 9.5u
.ends dac
