* dfrtp_4 at typ: CLK rise then D rise 100 ps later, after the prepare steps and from the held state
.lib "${models}" tt_mm
.include "${netlist}"
.temp 25
.option noinit reltol=1e-3

vvpwr VPWR 0 ${vdd}
vvpb VPB 0 ${vdd}
vvgnd VGND 0 0
vvnb VNB 0 0
vclk CLK 0 pwl(0 0 1 0)
vd D 0 pwl(0 0 1 0)
vreset_b RESET_B 0 pwl(0 0 1 0)
${holders}
xdut CLK D RESET_B VGND VNB VPB VPWR Q sky130_fd_sc_hd__dfrtp_4
clq Q 0 ${load}

.control
set num_threads=1
alterparam MC_MM_SWITCH=0
reset

* PREPARED
alter @vclk[pwl] = [ ${prepared_clk} ]
alter @vd[pwl] = [ ${prepared_d} ]
alter @vreset_b[pwl] = [ ${prepared_reset_b} ]
tran 10p ${prepared_stop} 0 10p
meas tran clock when v(clk)=${half} rise=last
meas tran output when v(q)=${half} fall=last
let prepared = output - clock
echo "prepared = $$&prepared" > delays.txt
destroy all

* HELD
${hold}
alter @vclk[pwl] = [ ${held_clk} ]
alter @vd[pwl] = [ ${held_d} ]
alter @vreset_b[pwl] = [ 0 ${vdd} 1e-9 ${vdd} ]
tran 10p ${held_stop} 0 10p
alter @vhon[pwl] = [ 0 0 1e-09 0 ]
meas tran clock when v(clk)=${half} rise=1
meas tran output when v(q)=${half} fall=1
let held = output - clock
echo "held = $$&held" >> delays.txt
.endc
.end
