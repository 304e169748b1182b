* Test input for the wiring check, shaped like Magic's extraction as signoff's pex writes it (not a real layout)
* capacitors, extracted by Magic
.subckt capacitors VIN VSF VDIFF VSS
* C1 and C2 as MIM devices, which are not wiring
X0 VIN VSF sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X1 VIN VDIFF sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
Rw0 VSF VSF.n1 4.1
* VIN to VSF: 12 + 7 = 19 fF, the second to a piece of VSF
Cw0 VIN VSF 12f
Cw1 VSF.n1 VIN 7f
* VIN to VDIFF: 0.9 fF
Cw2 VDIFF VIN 0.9f
* VIN: 19 + 0.9 + 3 = 22.9 fF, VSF: 19 + 5 = 24 fF, VDIFF: 0.9 + 0.6 = 1.5 fF
Cw3 VIN VSS 3f
Cw4 VSS VSF 5f
Cw5 VDIFF VSS 0.6f
.ends capacitors
