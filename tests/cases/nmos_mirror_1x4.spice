.subckt nmos_mirror_1x4_u1_w2000_l2000 IN OUT VSS
XMREF IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=2
XMOUT OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=8
XMDUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=1
XMDUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=1
.ends nmos_mirror_1x4_u1_w2000_l2000
