pixel count: events on long exponential ramps up and down from iph at a constant temporal contrast, with no reset between events

.param iph=1n rate=75
.param span_up=1.8 span_down=2.1 gap=300u wait=150u

* each ramp follows a forced reset by wait; the up ramp returns to iph at its end, and the light is held after the
* down ramp for a tail, so that an event near its end still shows Mr's release
.param t1=250u
.param t2={t1 + span_up/rate + gap + wait}
.param t3={t2 + span_down/rate}
.param tail=200u
.param tend={t3 + tail}
.csparam tend={tend}

* the pixel on its own supply, the masters on theirs
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
XBIAS pr cas sf diff dcas on off refr vbias 0 pixel_bias
XPD pd 0 pixel_photodiode
XPER rr cron croff ra ca force vdd pixel_periphery
XDUT vdd 0 vdd pd pr cas sf diff dcas on off refr rr cron croff ra ca gr pixel

* GR once, then RA and CA together for 1 us before each ramp
VGR gr 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
VFORCE force 0 pwl(0 0
+ {t1-wait} 0 {t1-wait+10n} {vdd} {t1-wait+1u} {vdd} {t1-wait+1.01u} 0
+ {t2-wait} 0 {t2-wait+10n} {vdd} {t2-wait+1u} {vdd} {t2-wait+1.01u} 0)

BPH pd 0 I = {iph} * exp(
+ (time > {t1} && time < {t1 + span_up/rate} ? {rate} * (time - {t1}) : 0)
+ - (time > {t2} ? {rate} * (min(time, {t3}) - {t2}) : 0))

* the signed rate of each ramp while it runs, in 1/s
VMARK marker 0 pwl(0 0
+ {t1} 0 {t1+1n} {rate} {t1+span_up/rate} {rate} {t1+span_up/rate+1n} 0
+ {t2} 0 {t2+1n} {-rate} {t3} {-rate} {t3+1n} 0 {tend} 0)

.control
tran 20n $&tend 0 1u
wrdata count.txt v(vdd) v(rr) v(cron) v(croff) v(marker) v(xdut.rst) v(xdut.vdiff)
.endc
.end
