[[spec]]
name = "tc_box"
figure = "temp.tc_ppm"
max = 150
unit = "ppm/C"
at = {vdd = 1.2}

[[spec]]
name = "tc_tight"
figure = "temp.tc_ppm"
max = 80
unit = "ppm/C"
at = {vdd = 1.2}
