* made-up flip-flop body for the state-node reader; not a working cell
.subckt sky130_fd_sc_hd__dfrtp_4 CLK D RESET_B VGND VNB VPB VPWR Q
X0 a_1# CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 a_2# a_1# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64
+ l=0.15
X2 Q a_2# VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C0 a_1# D 0.1
C1 a_2# VGND 0.2
.ends
