# Configuration with [spice] options

[[bench]]
name = "supply"
options = "not these"

[spice]
options = "reltol=1e-4 gmin=1e-15 rshunt=1e14"
