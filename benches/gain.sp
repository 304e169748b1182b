pixel gain: closed-loop differencing gain from equal +2 % and -2 % steps at 1 nA after a reset by RA and CA

.param iph=1n

* the pixel on its own supply, the masters on theirs
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
XBIAS pr cas sf diff dcas on off refr vbias 0 pixel_bias
XPD pd 0 pixel_photodiode
XPER rr cron croff ra ca force vdd pixel_periphery
XDUT vdd 0 vdd pd pr cas sf diff dcas on off refr rr cron croff ra ca gr pixel

* GR once, a reset by RA and CA at 100 us, then +2 % at 300 us and back by the same ratio at 450 us
VGR gr 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
VFORCE force 0 pwl(0 0 100u 0 100.01u {vdd} 101u {vdd} 101.01u 0)
IPH pd 0 pwl(0 {iph} 300u {iph} 301u {1.02*iph} 450u {1.02*iph} 451u {iph})

* windows of 150 us, +1 after the rise and -1 after the fall, so that the leakage drift cancels
VMARK marker 0 pwl(0 0 300u 0 300.001u 1 450u 1 450.001u -1 600u -1)

.control
tran 20n 600u 0 100n
wrdata gain.txt v(xdut.vsf) v(xdut.vdiff) v(marker)
.endc
.end
