# Specification without corners

[[spec]]
name = "supply_current"
figure = "supply.idd_ua"
max = 12
