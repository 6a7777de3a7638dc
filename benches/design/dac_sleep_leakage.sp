* DAC operating point with enable low, for the leakage tally
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include cells/dac.spice
.temp 85

vdd vdd 0 1.95
ven en 0 0
vready ready 0 0
* The bias leaves ref_n and ref_p unpulled in sleep, its off pfets leaking
* toward vdd, and the latch bank holds the mid code. With no source on gn and
* gp the operating point is the state after a sleep long enough for the lines
* to settle where their leakage balances, not the held state.
rref_n ref_n vdd 1g
rref_p ref_p vdd 1g
vd0 d0 0 1.95
vd1 d1 0 1.95
vd2 d2 0 1.95
vd3 d3 0 1.95
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vb0 db0 0 0
vb1 db1 0 0
vb2 db2 0 0
vb3 db3 0 0
vb4 db4 0 1.95
vb5 db5 0 1.95
vb6 db6 0 1.95
vi1p i1p 0 0.9
vi1n i1n 0 0.9
vi2p i2p 0 0.9
vi2n i2n 0 0.9

xdut en ready ref_n ref_p d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 i1p i1n i2p i2n vdd 0 dac
.end
