# Corners with the capacitors and resistors moving apart

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.3
temp = -20
res = "high"
cap = "low"
