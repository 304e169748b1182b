pixel static power at iph: at the reset level, and with the light held just short of the ON threshold

* iph comes from the header; theta_on and dark, the sizing's ON threshold and the well's dark current at
* this corner, come from power.sh. The dark current is counted, or it would dilute the dip at 10 pA and 85 C.
.param low={(iph+dark)*exp(-0.9*theta_on)-dark}

* the pixel on its own supply, the masters on theirs
VDD vdd 0 {vdd}
VPH vph 0 {vdd}
VBIAS vbias 0 {vdd}
XBIAS pr cas sf diff dcas on off refr vbias 0 pixel_bias
XPD pd 0 pixel_photodiode
XPER rr cron croff ra ca force vbias pixel_periphery
XDUT vdd 0 vph pd pr cas sf diff dcas on off refr rr cron croff ra ca gr pixel

* reading A at iph after a reset; then a reset at iph exp(-0.9 theta_on) and a rise back to iph for reading B
VGR gr 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
VFORCE force 0 pwl(0 0 100u 0 100.01u {vdd} 101u {vdd} 101.01u 0 1500u 0 1500.01u {vdd} 1501u {vdd} 1501.01u 0)
IPH pd 0 pwl(0 {iph} 400u {iph} 401u {low} 1600u {low} 1601u {iph})

* reading windows: 1 for A, -1 for B
VMARK marker 0 pwl(0 0 300u 0 300.001u 1 400u 1 400.001u 0 2500u 0 2500.001u -1 2600u -1)

.control
tran 20n 2600u 0 200n
wrdata power.txt v(vdd) i(vdd) i(vph) v(rr) v(cron) v(croff) v(marker)
.endc
.end
