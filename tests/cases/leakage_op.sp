* Second simulation of dfrtp_4 leakage: operating point with RESET_B, CLK and D low, which clears Q
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
* the leakage block's gmin, because the default of 1e-12 S across every junction outweighs the leakage
.option noinit reltol=1e-3 gmin=1e-18

vvpwr VPWR 0 ${vdd}
vvpb VPB 0 ${vdd}
vvgnd VGND 0 0
vvnb VNB 0 0
vreset RESET_B 0 0
vd D 0 0
vclk CLK 0 0
xdut CLK D RESET_B VGND VNB VPB VPWR Q sky130_fd_sc_hd__dfrtp_4
cq Q 0 0.5f

.control
set num_threads=1
alterparam MC_MM_SWITCH=0
reset
op
let supply = -(i(vvpwr) + i(vvpb))
let q = v(q)
echo "supply = $$&supply" > op.results
echo "q = $$&q" >> op.results
.endc
.end
