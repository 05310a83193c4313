* dfsbp_1: one CLK rise with D low, SET_B held low or released after it, offsets from the written library or the criteria record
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
vclk CLK 0 pwl(${clk})
vd D 0 0
vset SET_B 0 pwl(${set})
xdut CLK D SET_B VGND VNB VPB VPWR Q Q_N sky130_fd_sc_hd__dfsbp_1
cq Q 0 ${load}
cqn Q_N 0 ${load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam MC_MM_SWITCH=0
reset
${runs}
.endc
.end
