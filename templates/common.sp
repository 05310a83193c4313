* jetlvf ${cell} at ${use}: ${blocks}
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.option ${options}

vvpwr VPWR 0 ${vdd}
vvpb VPB 0 ${vdd}
vvgnd VGND 0 0
vvnb VNB 0 0
${sources}
xdut ${ports} ${cell}
${loads}

.control
set num_threads=1
alterparam MC_MM_SWITCH=0
reset
${control}
.endc
.end
