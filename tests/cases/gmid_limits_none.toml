# A specification without corners
kind = "analog"

[[spec]]
name = "sndr_peak"
min = 58
