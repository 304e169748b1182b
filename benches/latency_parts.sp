pixel latency on its parts: a +20 % and a -20 % step at iph, each after a reset by RA and CA, to the full-swing fall of RR

* The parts are joined here as the pixel's netlist joins them, so that signoff supplies each one extracted
* before the pixel itself is drawn. The routing between the parts is not in it.

.param iph=1n

* the parts on their own supply, the masters on theirs
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
XBIAS pr cas sf diff dcas on off refr vbias 0 pixel_bias
XPD pd 0 pixel_photodiode
XPER rr cron croff ra ca force vdd pixel_periphery

* PARTS
XPHOTODIODE pd 0 photodiode
XFRONT vdd 0 vdd pd pr cas sf vp vsf front
XAMPLIFIER vdd 0 vin vdiff dcas cas diff on off on_out off_out on_n off_req rst amplifier
XLOGIC vdd 0 vin vdiff refr off rr cron croff ra ca gr on_n off_req rst logic
XCAPACITORS vin vsf vdiff 0 capacitors

* GR once; resets by RA and CA at 100 us and 1000 us; +20 % at 400 us and -20 % at 1300 us
VGR gr 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
VFORCE force 0 pwl(0 0 100u 0 100.01u {vdd} 101u {vdd} 101.01u 0 1000u 0 1000.01u {vdd} 1001u {vdd} 1001.01u 0)
IPH pd 0 pwl(0 {iph} 400u {iph} 400.01u {1.2*iph} 1300u {1.2*iph} 1300.01u {0.96*iph})

* windows of 600 us, each starting at its step: +1 for ON, -1 for OFF
VMARK marker 0 pwl(0 0 400u 0 400.001u 1 1000u 1 1000.001u 0 1300u 0 1300.001u -1 1900u -1)

.control
tran 20n 1900u 0 100n
wrdata latency.txt v(vdd) v(rr) v(vp) v(marker)
.endc
.end
