[[spec]]
name = "tc_box"
figure = "tc.tc_ppm"
max = 2OO
unit = "ppm/C"
