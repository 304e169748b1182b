# Test input for the wiring check, not the pixel's budgets
[extraction]
command = "signoff extract parts.toml amplifier"
tree = "hand-written"
date = 2026-12-20
finger_um = [1.0, 4.0]

[wiring.amplifier]
vin = 4
vdiff = 5
on_out = 2
off_out = 1.5
off_x = 2

[wiring.capacitors]
vin = 30
vsf = 30
vdiff = 2

[wiring.logic]
vin = 2
vdiff = 2.5

[wiring.front]
vp = 15
vsf = 6

[coupling.vin_vdiff]
amplifier = 0.5
capacitors = 1.2
logic = 0.2

[coupling.vin_vsf]
capacitors = 20

[routing]
vin = 6
vdiff = 3
on_out = 0
off_out = 0
vsf = 4
vin_vdiff = 0.1
vin_vsf = 0
