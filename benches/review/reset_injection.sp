review case D19: Vdiff step when the pFET reset switch opens on a fast edge (GR) or on the slow refractory ramp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-15
.temp 27
.param unit=24.5f gm=0.26u aol=1000
VDD vdd 0 3.3
VSF vsf 0 1.5
VMID vmid 0 2.5

* behavioural stand-in for the cascoded amplifier: gm into A_ol/gm with the comparator load
.subckt stage vin vdiff vsf vmid
C1 vsf vin {20*unit}
C2 vin vdiff {unit}
GAMP vdiff 0 vin vmid {gm}
ROUT vdiff vmid {aol/gm}
CLOAD vdiff 0 20f
.ends

* fast release (GR through its inverter) and slow release (Mref ramp at 200 pA into about 8 fF)
VFAST gfast 0 pwl(0 0 10u 0 10.001u 3.3)
VSLOW gslow 0 pwl(0 0 10u 0 142u 3.3)
XFAST vinf vdifff vsf vmid stage
XSLOW vins vdiffs vsf vmid stage
XMRF vinf gfast vdifff vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMRS vins gslow vdiffs vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5

.control
set num_threads=1
tran 50n 300u
meas tran reset_fast find v(vdifff) at=9u
meas tran reset_slow find v(vdiffs) at=9u
meas tran after_fast find v(vdifff) at=290u
meas tran after_slow find v(vdiffs) at=290u
let step_fast = after_fast - reset_fast
let step_slow = after_slow - reset_slow
let theta_shift_fast = step_fast / (20 * 0.040)
let theta_shift_slow = step_slow / (20 * 0.040)
echo "step_fast = $&step_fast"
echo "step_slow = $&step_slow"
echo "theta_shift_fast = $&theta_shift_fast"
echo "theta_shift_slow = $&theta_shift_slow"
.endc
.end
