# Corners of signoff/modulator.limits.toml with ss at 1.6 V and no ff
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.6
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "sndr_peak"
min = 58
