[[spec]]
figure = "tc.tc_ppm"
max = 200
unit = "ppm/C"
