* dlclkp_2: CLK and GATE edges of one catalogue constraint edge, offsets from the criteria record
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
vgate GATE 0 pwl(${gate})
xdut CLK GATE VGND VNB VPB VPWR GCLK sky130_fd_sc_hd__dlclkp_2
cgclk GCLK 0 ${load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam MC_MM_SWITCH=0
reset
${runs}
.endc
.end
