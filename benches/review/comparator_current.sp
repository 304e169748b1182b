review case D18: current of the ON comparator's pFET as Vdiff falls from its reset level

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-15
.temp 27
VDD vdd 0 3.3
VGATE gate 0 2.5
VDRAIN drain 0 0.3
XMONP drain gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4

.control
set num_threads=1
dc VGATE 1.5 3.3 0.0005
let idrain = i(vdrain)
meas dc vreset find v(gate) when idrain=10n
let drop76 = vreset - 0.076
let drop100 = vreset - 0.100
meas dc i76 find idrain at=$&drop76
meas dc i100 find idrain at=$&drop100
let growth76 = i76 / 10n
let slope = (ln(i100) - ln(i76)) / 0.024
let kappa = slope * 0.025852
echo "vreset = $&vreset"
echo "i_drop76 = $&i76"
echo "i_drop100 = $&i100"
echo "kappa_onp = $&kappa"
.endc
.end
