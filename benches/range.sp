pixel range: one ON event for a +20 % step and one OFF event for a -20 % step at one level of iph

* iph and window, the level and the length of each counting window, come from range.sh
.param first=100u rest=300u
.param on_step={first+rest} second={on_step+window} off_step={second+rest} end={off_step+window}

* the pixel on its own supply, the masters on theirs
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
XBIAS pr cas sf diff dcas on off refr vbias 0 pixel_bias
XPD pd 0 pixel_photodiode
XPER rr cron croff ra ca force vdd pixel_periphery
XDUT vdd 0 vdd pd pr cas sf diff dcas on off refr rr cron croff ra ca gr pixel

* GR once at the start; before each step RA and CA together for 1 us, then the refractory period is waited out
VGR gr 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
VFORCE force 0 pwl(0 0 {first} 0 {first+10n} {vdd} {first+1u} {vdd} {first+1.01u} 0
+ {second} 0 {second+10n} {vdd} {second+1u} {vdd} {second+1.01u} 0)
IPH pd 0 pwl(0 {iph} {on_step} {iph} {on_step+1u} {1.2*iph} {off_step} {1.2*iph} {off_step+1u} {0.96*iph})

* +1 while an ON event is due, -1 while an OFF event is due
VMARK marker 0 pwl(0 0 {on_step} 0 {on_step+1n} 1 {second} 1 {second+1n} 0 {off_step} 0 {off_step+1n} -1 {end} -1)

* The longest step is 1 us, or a 4000th of the window below about 5 pA (5 us at 1 pA, a 600th of the
* latency). It must not grow further: 20 us steps at 1 pA moved the events by 10 % and gave two wrong events.
.tran 20n {end} 0 {max(window/4000, 1u)}

.control
run
wrdata steps.txt v(vdd) v(rr) v(cron) v(croff) v(marker)
.endc
.end
