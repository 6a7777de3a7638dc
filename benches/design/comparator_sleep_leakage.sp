* comparator operating point with enable low, for the leakage tally
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include cells/comparator.spice
.temp 85

vdd vdd 0 1.95
ven en 0 0
* The quantizer's shared gate holds the gated clock low while en is low.
vclk clkg 0 0
vinp inp 0 0.9
vinn inn 0 0.9

xdut inp inn clkg en q qb vdd 0 comparator
.end
