* Test input for the wiring check, shaped like Magic's extraction (not a real layout)
* amplifier with ON_OUT at 2.2 fF and off_x at 2.6 fF, the rest well within the test budgets
.subckt amplifier VDD VSS VIN VDIFF DCAS ON OFF ON_OUT OFF_OUT
X0 ON_OUT VDIFF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2
X1 off_x VDIFF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2
X2 OFF_OUT DCAS off_x VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
Cw0 VIN VSS 1f
Cw1 VIN VDIFF 0.1f
Cw2 VDIFF VDD 1f
Cw3 ON_OUT VSS 1.5f
Cw4 ON_OUT VDD 0.7f
Cw5 OFF_OUT VSS 1f
Cw6 off_x VDD 2.1f
Cw7 off_x ON 0.5f
.ends amplifier
