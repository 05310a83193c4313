[models]
temperature = [-55, 150]

[use.hot150]
models = "ss_mm"
process = "ss"
vdd = 1.60
temp = 150
kit = "ss_100C_1v60"
