# A specification without the charge gain row

[[spec]]
name = "settling"
figure = "step.settle_ns"
max = 150
