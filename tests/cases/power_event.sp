* Second simulation of one switching event: the cell, stimulus and loads come from tests/test_power.py
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.option noinit reltol=1e-3

vvpwr VPWR 0 ${vdd}
vvpb VPB 0 ${vdd}
vvgnd VGND 0 0
vvnb VNB 0 0
${sources}
xdut ${ports} ${subckt}
${loads}

.control
set num_threads=1
alterparam MC_MM_SWITCH=0
reset
tran 1p ${stop}n 0 5p
wrdata wave.txt ${probes} i(vvpwr) i(vvpb)
.endc
.end
