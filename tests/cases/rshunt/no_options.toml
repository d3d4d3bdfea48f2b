# Configuration without [spice] options

[[bench]]
name = "supply"
options = "not these"

[spice]
include = []
