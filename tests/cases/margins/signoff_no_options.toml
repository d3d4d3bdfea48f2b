# Sign-off without simulator options

[spice]
models = "sky130"
