* A node with no DC solution: the source current flips sign across 0.5 V.
vdd vdd 0 1
r1 vdd n 1k
b1 n 0 i = v(n) > 0.5 ? 1 : -1
.control
op
print v(n)
print i(vdd)
.endc
.end
