* Second simulation of dfrtp_4 internal energy: the stimulus and load come from tests/test_power.py
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.option noinit reltol=1e-3

vvpwr VPWR 0 ${vdd}
vvpb VPB 0 ${vdd}
vvgnd VGND 0 0
vvnb VNB 0 0
vreset RESET_B 0 pwl(0 0 1n 0 1.0167n ${vdd})
vd D 0 pwl(${d_pwl})
vclk CLK 0 pwl(${clk_pwl})
xdut CLK D RESET_B VGND VNB VPB VPWR Q sky130_fd_sc_hd__dfrtp_4
cq Q 0 ${load}p

.control
set num_threads=1
alterparam MC_MM_SWITCH=0
reset
tran 1p ${stop}n 0 5p
wrdata wave.txt v(Q) i(vvpwr) i(vvpb)
.endc
.end
