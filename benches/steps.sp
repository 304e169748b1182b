pixel steps: one ON event for a +20 % step and one OFF event for a -20 % step at iph, each after a reset by RA and CA

.param iph=1n

* the pixel on its own supply, the masters on theirs
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
XBIAS pr cas sf diff dcas on off refr vbias 0 pixel_bias
XPD pd 0 pixel_photodiode
XPER rr cron croff ra ca force vdd pixel_periphery
XDUT vdd 0 vdd pd pr cas sf diff dcas on off refr rr cron croff ra ca gr pixel

* GR once at the start; before each step RA and CA together for 1 us, then the refractory period is waited out
VGR gr 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
VFORCE force 0 pwl(0 0 100u 0 100.01u {vdd} 101u {vdd} 101.01u 0 2400u 0 2400.01u {vdd} 2401u {vdd} 2401.01u 0)
IPH pd 0 pwl(0 {iph} 400u {iph} 401u {1.2*iph} 2700u {1.2*iph} 2701u {0.96*iph})

* windows of 2 ms: +1 while an ON event is due, -1 while an OFF event is due
VMARK marker 0 pwl(0 0 400u 0 400.001u 1 2400u 1 2400.001u 0 2700u 0 2700.001u -1 4700u -1)

.control
tran 20n 4700u 0 200n
wrdata steps.txt v(vdd) v(rr) v(cron) v(croff) v(marker)
.endc
.end
