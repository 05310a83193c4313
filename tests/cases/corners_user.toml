[use.hot150]
models = "ss_mm"
process = "ss"
vdd = 1.60
temp = 150
kit = "ss_100C_1v60"

[use.wrongkit]
models = "ss_mm"
process = "ss"
vdd = 1.60
temp = 125
kit = "nokit"

[use.textvdd]
models = "ss_mm"
process = "ss"
vdd = "1.60"
temp = 125
kit = "ss_100C_1v60"

[use.notemp]
models = "ss_mm"
process = "ss"
vdd = 1.60
kit = "ss_100C_1v60"

[use.crossed]
models = "tt_mm"
process = "ss"
vdd = 1.60
temp = 125
kit = "ss_100C_1v60"

[use.extra]
models = "ss_mm"
process = "ss"
vdd = 1.60
temp = 125
kit = "ss_100C_1v60"
vth_shift = 0.01
