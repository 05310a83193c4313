* Second simulation of dlclkp_2 internal energy: the stimulus and load come from tests/test_power.py
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.option noinit reltol=1e-3

vvpwr VPWR 0 ${vdd}
vvpb VPB 0 ${vdd}
vvgnd VGND 0 0
vvnb VNB 0 0
vclk CLK 0 pwl(${clk_pwl})
vgate GATE 0 pwl(${gate_pwl})
xdut CLK GATE VGND VNB VPB VPWR GCLK sky130_fd_sc_hd__dlclkp_2
cgclk GCLK 0 ${load}p

.control
set num_threads=1
alterparam MC_MM_SWITCH=0
reset
tran 1p ${stop}n 0 5p
wrdata wave.txt v(GCLK) i(vvpwr) i(vvpb)
.endc
.end
