* Test input for the wiring check, shaped like Magic's extraction as signoff's pex writes it (not a real layout)
* amplifier, extracted by Magic
.subckt amplifier VDD VSS VIN VDIFF DCAS CAS DIFF ON OFF ON_OUT OFF_OUT
X0 dp_a VIN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=2
X1 VDD VIN__label2xt0 dp_a VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=2
X2 dp_a DCAS VDIFF VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.56 pd=4.56 as=0.56 ps=4.56 w=2 l=2
X3 VDIFF CAS dn_b VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.56 pd=4.56 as=0.56 ps=4.56 w=2 l=2
X4 dn_b DIFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.56 pd=4.56 as=0.56 ps=4.56 w=2 l=4
X5 ON_OUT VDIFF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=2
X6 VSS ON ON_OUT VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.56 ps=4.56 w=2 l=4
X7 off_x VDIFF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=2
X8 OFF_OUT DCAS off_x VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.06 pd=1.12 as=0.06 ps=1.12 w=0.42 l=8
X9 OFF_OUT OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.56 pd=4.56
+ as=0.28 ps=2.28 w=2 l=4
* a MIM device between VIN and VDIFF, which is not wiring
X10 VIN VDIFF sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Rw0 VIN VIN__label2xt0 6.3
Rw1 VDIFF VDIFF.n1 11.8
* VIN: 2.1 + 0.9 + 0.3 + 0.15 = 3.45 fF
Cw0 VIN VSS 2.1f
Cw1 VIN__label2xt0 VDD 9e-16
* VIN to VDIFF: 0.3 + 0.15 = 0.45 fF, the second to a piece of VDIFF
Cw2 VDIFF VIN 0.3fF
Cw3 VIN VDIFF.n1 150a
* VDIFF: 0.3 + 0.15 + 3.2 + 0.4 = 4.05 fF
Cw4 VDIFF VDD 0.0032p
Cw5 VDIFF.n1 ON_OUT 4e-16
* ON_OUT: 0.4 + 1.1 = 1.5 fF
Cw6 ON_OUT VSS 1.1f
* OFF_OUT: 0.2 + 0.8 + 0.25 = 1.25 fF, off_x: 0.2 + 1.3 = 1.5 fF
Cw7 OFF_OUT off_x 2e-16
Cw8 off_x VDD 1.3f
Cw9 VSS OFF_OUT 0.8f
Cw10 OFF_OUT untied_substrate 250a
* not counted: between two pieces of VDIFF, and between nets without a budget
Cw11 VDIFF VDIFF.n1 5e-17
Cw12 dp_a VDD 2.03f
Cw13 DCAS CAS 0.12f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends amplifier
