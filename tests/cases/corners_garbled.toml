[use.hot150]
models = "ss_mm"
vdd = 1.60,
