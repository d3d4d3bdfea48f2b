# A charge gain row with a word for its maximum

[[spec]]
name = "charge_gain"
figure = "step.gain_mv_fc"
min = 32
max = high
