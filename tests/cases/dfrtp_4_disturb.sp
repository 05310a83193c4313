* dfrtp_4 at typ: one CLK rise after a D rise or around a RESET_B release, offsets from the written library
.lib "${models}" tt_mm
.include "${netlist}"
.temp 25
.option noinit

* OFFSET IN SECONDS, SET BY EACH RUN
.param offset=0

vvpwr VPWR 0 ${vdd}
vvpb VPB 0 ${vdd}
vvgnd VGND 0 0
vvnb VNB 0 0
vclk CLK 0 pwl(${clk})
vd D 0 pwl(${data})
vreset RESET_B 0 pwl(${reset})
xdut CLK D RESET_B VGND VNB VPB VPWR Q sky130_fd_sc_hd__dfrtp_4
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
