pixel threshold on its parts: crossing theta of exponential ramps up and down from iph, each after a reset by RA and CA, at rate and at twice the rate

.param iph=1n rate=200
.param span=0.3 gap=200u wait=150u

* ramp starts: each ramp follows a forced reset by wait, lasts span/rate and returns to iph, and the next reset comes gap later
.param t1=250u
.param t2={t1 + span/rate + gap + wait}
.param t3={t2 + span/rate + gap + wait}
.param t4={t3 + span/(2*rate) + gap + wait}
.param tend={t4 + span/(2*rate)}
.csparam tend={tend}

* The parts are joined here as the pixel's netlist joins them, so that signoff supplies each one extracted
* before the pixel itself is drawn. The routing between the parts is not in it.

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

* GR once, then RA and CA together for 1 us before each ramp
VGR gr 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
VFORCE force 0 pwl(0 0
+ {t1-wait} 0 {t1-wait+10n} {vdd} {t1-wait+1u} {vdd} {t1-wait+1.01u} 0
+ {t2-wait} 0 {t2-wait+10n} {vdd} {t2-wait+1u} {vdd} {t2-wait+1.01u} 0
+ {t3-wait} 0 {t3-wait+10n} {vdd} {t3-wait+1u} {vdd} {t3-wait+1.01u} 0
+ {t4-wait} 0 {t4-wait+10n} {vdd} {t4-wait+1u} {vdd} {t4-wait+1.01u} 0)

* up at rate, down at rate, up at twice the rate, down at twice the rate
BPH pd 0 I = {iph} * exp(
+ (time > {t1} && time < {t1 + span/rate} ? {rate} * (time - {t1}) : 0)
+ - (time > {t2} && time < {t2 + span/rate} ? {rate} * (time - {t2}) : 0)
+ + (time > {t3} && time < {t3 + span/(2*rate)} ? {2*rate} * (time - {t3}) : 0)
+ - (time > {t4} && time < {t4 + span/(2*rate)} ? {2*rate} * (time - {t4}) : 0))

* the signed rate of each ramp while it runs, in 1/s
VMARK marker 0 pwl(0 0
+ {t1} 0 {t1+1n} {rate} {t1+span/rate} {rate} {t1+span/rate+1n} 0
+ {t2} 0 {t2+1n} {-rate} {t2+span/rate} {-rate} {t2+span/rate+1n} 0
+ {t3} 0 {t3+1n} {2*rate} {t3+span/(2*rate)} {2*rate} {t3+span/(2*rate)+1n} 0
+ {t4} 0 {t4+1n} {-2*rate} {tend} {-2*rate})

.control
tran 20n $&tend 0 1u
wrdata threshold.txt v(vdd) v(rr) v(cron) v(croff) v(marker)
.endc
.end
