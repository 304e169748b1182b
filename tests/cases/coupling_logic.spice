* Test input for the coupling check, shaped like Magic's extraction as signoff's pex writes it (not a real layout)
* logic, extracted by Magic
.subckt logic VDD VSS VIN VDIFF REFR RR CRON CROFF RA CA GR ON_OUT OFF_OUT RST
X0 VIN RST VDIFF VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X1 RST__label13xt0 RA__label8xt1 nand_x VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28
+ as=0.28 ps=2.28 w=1 l=0.5
X2 nand_x CA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=1 l=0.5
X3 CRON RA__label8xt0 cron_x VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=1 l=0.5
X4 CROFF RA croff_x VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=1 l=0.5
X5 RR ON_OUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=1 l=0.5
Rw0 RA RA__label8xn0 12.4
Rw1 RA__label8xn0 RA__label8xt0 3.1
Rw2 RA__label8xn0 RA__label8xt1 3.1
Rw3 VIN VIN__label2xn0 8.7
Rw4 RST RST__label13xt0 45.2
* RA to VIN: 0.15 + 0.051 = 0.201 fF, the second entry victim first and between pieces
Cw0 RA VIN 1.5e-16
Cw1 VIN__label2xn0 RA__label8xn0 51a
* CA to VDIFF: 0.12 + 0.079 = 0.199 fF
Cw2 CA VDIFF 0.12f
Cw3 VDIFF CA 0.000079p
* RR to VIN 0.025 fF, CROFF to VDIFF 0.04 fF
Cw4 VIN RR 2.5e-17
Cw5 CROFF VDIFF 0.04fF
* not counted: between two handshake nets, between VIN and VDIFF, and to the supplies
Cw6 RA CA 3.3e-16
Cw7 VIN VDIFF 1.2e-15
Cw8 RR VSS 2.1e-15
Cw9 VIN__label2xn0 VDD 4.4e-16
Cw10 RST untied_substrate 9.9e-16
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends logic
