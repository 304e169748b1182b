pixel static power at iph: at the reset level, with the light held short of the ON threshold, and on slow ramps through both trip points

* iph comes from the header; theta_on, theta_off and dark, the sizing's thresholds and the well's dark current
* at this corner, come from power.sh. The dark current is counted, or it would dilute the dip at 10 pA and 85 C.
.param base={iph+dark}

* the pixel on its own supply, the masters on theirs
VDD vdd 0 {vdd}
VPH vph 0 {vdd}
VBIAS vbias 0 {vdd}
XBIAS pr cas sf diff dcas on off refr vbias 0 pixel_bias
XPD pd 0 pixel_photodiode
XPER rr cron croff ra ca force vbias pixel_periphery
XDUT vdd 0 vph pd pr cas sf diff dcas on off refr rr cron croff ra ca gr pixel

* the light in log units from iph. Reading A at iph after a reset; a reset 0.9 theta_on below iph and a rise
* back to iph for reading B. Then a reset theta_on below iph and a ramp up at 100 per second for 2.5 ms, and a
* reset theta_off above iph and a ramp down, so that each comparator trips with the light near iph.
VLOG loglight 0 pwl(0 0 400u 0 401u {-0.9*theta_on} 1600u {-0.9*theta_on} 1601u 0 2600u 0 2601u {-theta_on}
+ 3900u {-theta_on} 6400u {0.25-theta_on} 6401u {theta_off} 7700u {theta_off} 10200u {theta_off-0.25})
BPH pd 0 I = {base}*exp(v(loglight)) - {dark}
BLIGHT light 0 V = {base}*exp(v(loglight)) - {dark}
VGR gr 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
VFORCE force 0 pwl(0 0 100u 0 100.01u {vdd} 101u {vdd} 101.01u 0 1500u 0 1500.01u {vdd} 1501u {vdd} 1501.01u 0
+ 3700u 0 3700.01u {vdd} 3701u {vdd} 3701.01u 0 7500u 0 7500.01u {vdd} 7501u {vdd} 7501.01u 0)

* reading windows: 1 for A, -1 for B; the ramps: 1 up, -1 down
VMARK marker 0 pwl(0 0 300u 0 300.001u 1 400u 1 400.001u 0 2500u 0 2500.001u -1 2600u -1 2600.001u 0)
VRAMP ramps 0 pwl(0 0 3900u 0 3900.001u 1 6400u 1 6400.001u 0 7700u 0 7700.001u -1 10200u -1)

.control
tran 20n 10200u 0 200n
wrdata power.txt v(vdd) i(vdd) i(vph) v(rr) v(cron) v(croff) v(marker) v(ramps) v(light)
.endc
.end
