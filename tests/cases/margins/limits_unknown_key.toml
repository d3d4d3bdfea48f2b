# Corners with a key the check does not know

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
mismatch = true
