capacitors: C1 and C2 seen from the floating input, one bottom plate driven at a time

* every node held by a source, so each capacitance is read as the current into VIN
VIN vin 0 dc 0 ac 0
VSF vsf 0 dc 0 ac 1
VDIFF vdiff 0 dc 0 ac 0
VSS vss 0 dc 0
XDUT vin vsf vdiff vss capacitors

.control
ac lin 1 1meg 1meg
let c1_ff = mag(i(vin)) / (2 * pi * 1meg) * 1e15
echo "c1_ff = $&c1_ff"
alter @vsf[acmag] = 0
alter @vdiff[acmag] = 1
ac lin 1 1meg 1meg

* each analysis makes a plot of its own, so the first reading is named with its plot
let c2_ff = mag(i(vin)) / (2 * pi * 1meg) * 1e15
let ratio = ac1.c1_ff / c2_ff
echo "c2_ff = $&c2_ff"
echo "ratio = $&ratio"
.endc
.end
