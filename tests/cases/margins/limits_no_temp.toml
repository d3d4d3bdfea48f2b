# Corners without a temperature

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
