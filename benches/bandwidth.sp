pixel bandwidth: -3 dB frequency of Vp for a small photocurrent on 10 pA to 100 nA, the pixel held in reset by GR

.param iph=10p

* the pixel on its own supply, the masters on theirs
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
XBIAS pr cas sf diff dcas on off refr vbias 0 pixel_bias
XPD pd 0 pixel_photodiode
XPER rr cron croff ra ca force vdd pixel_periphery
XDUT vdd 0 vdd pd pr cas sf diff dcas on off refr rr cron croff ra ca gr pixel

* GR held high gives the floating input its DC path through Mgr
VGR gr 0 {vdd}
VFORCE force 0 0
IPH pd 0 dc {iph} ac {0.01*iph}

.control
foreach light 10p 100p 1n 10n 100n
  alterparam iph = $light
  reset
  ac dec 50 1 1g
  let response = db(v(xdut.vp)) - db(v(xdut.vp)[0])

  * a failed meas leaves the name's old value, so it is cleared first and checked after
  let f3db = -1
  meas ac f3db when response=-3 fall=1
  if f3db gt 0
    let f3db_khz = f3db / 1000
    echo "f3db_khz_$light = $&f3db_khz"
  else
    echo "Error: Vp does not fall 3 dB below its low-frequency value by 1 GHz at $light"
  end
end
.endc
.end
