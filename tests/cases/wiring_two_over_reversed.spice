* Test input for the wiring check: wiring_two_over.spice with its lines and each capacitor's nodes the other way round
* amplifier with ON_OUT at 2.2 fF and off_x at 2.6 fF, the rest well within the test budgets
.subckt amplifier VDD VSS VIN VDIFF DCAS ON OFF ON_OUT OFF_OUT
Cw7 ON off_x 0.5f
Cw6 VDD off_x 2.1f
Cw5 VSS OFF_OUT 1f
Cw4 VDD ON_OUT 0.7f
Cw3 VSS ON_OUT 1.5f
Cw2 VDD VDIFF 1f
Cw1 VDIFF VIN 0.1f
Cw0 VSS VIN 1f
X2 OFF_OUT DCAS off_x VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
X1 off_x VDIFF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2
X0 ON_OUT VDIFF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2
.ends amplifier
