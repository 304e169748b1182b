.subckt pmos_mirror_1x1_u2_w1000_l4000 IN OUT VDD
XMREF IN IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 m=4
XMOUT OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 m=4
XMDUMMY1 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 m=1
XMDUMMY2 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 m=1
.ends pmos_mirror_1x1_u2_w1000_l4000
