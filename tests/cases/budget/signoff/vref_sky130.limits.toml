# Corners for the budget tests, at the supplies and temperatures of the SKY130 limits

[[corner]]
name = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
vdd = 1.0
temp = -20

[[corner]]
name = "ff_hot"
vdd = 1.8
temp = 85
