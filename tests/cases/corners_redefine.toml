[use.hot125]
models = "ss_mm"
process = "ss"
vdd = 1.60
temp = 130
kit = "ss_100C_1v60"
