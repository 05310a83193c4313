* dlxtn_1: D edges through the open latch, or a D rise before GATE_N closes it, offsets from the written library or the criteria record
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.option noinit

* OFFSET IN SECONDS, SET BY EACH RUN
.param offset=0

vvpwr VPWR 0 ${vdd}
vvpb VPB 0 ${vdd}
vvgnd VGND 0 0
vvnb VNB 0 0
vd D 0 pwl(${data})
vgate GATE_N 0 pwl(${gate})
xdut D GATE_N VGND VNB VPB VPWR Q sky130_fd_sc_hd__dlxtn_1
cq Q 0 ${load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam MC_MM_SWITCH=0
reset
${runs}
.endc
.end
