# Corners with a unit on the supply

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3V
temp = 27
