pixel refractory: four events at 1 nA answered by the periphery and Mr's opening in each, then the settling of the stored level under a fifth event's reset held by the force input

* the pixel on its own supply, the masters on theirs
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
XBIAS pr cas sf diff dcas on off refr vbias 0 pixel_bias
XPD pd 0 pixel_photodiode
XPER rr cron croff ra ca force vdd pixel_periphery
XDUT vdd 0 vdd pd pr cas sf diff dcas on off refr rr cron croff ra ca gr pixel

* GR once; +50 % at 100 us, 600 us and 1100 us, -33 % at 350 us and 850 us, one event each
VGR gr 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
IPH pd 0 pwl(0 1n 100u 1n 100.01u 1.5n 350u 1.5n 350.01u 1n 600u 1n 600.01u 1.5n 850u 1.5n 850.01u 1n 1100u 1n 1100.01u 1.5n)

* After the 1100 us step the force latches on the event's own row request and holds RA and CA high to the end,
* so that the reset runs on from the handshake without a kick from a late edge on rst. The latch is a capacitor
* that a bounded current charges while RR is low (to VDD/2 in about 23 ns) and that nothing discharges, so it
* has one solution at every time step: a latch that follows its own output, or the acknowledge that it drives,
* has a second one, which the solver found at ss_cold and ss_hot, forcing a reset with no event (review D54).
BHOLD 0 latch I = (time > 1100u && v(rr) < v(vdd)/3) ? 100u * (v(vdd) - v(latch)) / v(vdd) : 0
CHOLD latch 0 1p
RLATCH latch 0 100g
BFORCE force 0 V = v(latch)

.control
tran 20n 1300u 0 100n
compose bounds values 100u 350u 600u 850u 1100u
let step = 1100u
let half = v(vdd)[0] / 2
let third = v(vdd)[0] / 3
let tenth = v(vdd)[0] / 10
let band = 5m
let apart = 1m
let gap = abs(v(xdut.vin) - v(xdut.vdiff))
let low = v(xdut.rst) lt half
let points = length(low)
let falls = (low[1,points-1] - low[0,points-2]) gt 0.5
let later = time[1,points-1]

* EVENT-DRIVEN RESETS
let refractory_us = 0
let opening_us = 1e9
let events = 0
let event = 0
while event lt 4
  let from = bounds[event]
  let to = bounds[event + 1]

  * exactly one reset per window, counted on the samples
  let resets = mean(falls * (later gt from) * (later le to)) * (points - 1)
  if abs(resets - 1) gt 0.5
    echo "Error: $&resets resets of rst between $&from and $&to s, one expected"
    break
  end

  * a failed meas leaves the name's old value, so each is cleared first and checked after
  let start = -1
  meas tran start when v(xdut.rst)=$&half fall=1 td=$&from
  let release = -1
  meas tran release when v(xdut.rst)=v(xdut.vdiff) rise=1 td=$&start
  if (start lt from) or (release le start) or (release ge to)
    echo "Error: no reset and release of Mr between $&from and $&to s"
    break
  end

  * the search starts 1 us into the reset, because vin and vdiff ring back to 0.9 mV apart (ss_hot) just after Mr closes
  let search = start + 1u
  let close = vecmin(time + (time lt search) + (gap ge apart))
  let parting = -1
  meas tran parting when gap=$&apart rise=1 td=$&close
  if (close ge to) or (parting le close) or (parting ge to)
    echo "Error: vin and vdiff do not close and part again between $&start and $&to s"
    break
  end

  let refractory = (release - start) * 1e6
  let opening = (parting - start) * 1e6
  echo "event $&event: refractory $&refractory us, opening $&opening us"
  if refractory gt refractory_us
    let refractory_us = refractory
  end
  if opening lt opening_us
    let opening_us = opening
  end
  let events = events + 1
  let event = event + 1
end

* HELD RESET
let held = 0
if events eq 4
  let requested = -1
  meas tran requested when v(rr)=$&third fall=1 td=$&step
  let start = -1
  meas tran start when v(xdut.rst)=$&half fall=1 td=$&step
  let force_on = -1
  meas tran force_on when v(force)=$&half rise=1 td=$&step
  let ending = time[points-1]
  let soon = start + 1u
  if (requested le step) or (start le requested) or (force_on le requested) or (force_on ge soon)
    echo "Error: no event after $&step s whose acknowledge holds the reset"
  else
    * Mr conducts from 1 us into the reset to the end, and rst stays low from 0.1 us on (the sample
    * nearest the start can still read above VDD/2)
    let search = start + 1u
    let settled = start + 0.1u
    let highest = vecmax(v(xdut.rst) * (time ge settled))
    let widest = vecmax(gap * (time ge search))
    if (highest gt half) or (widest gt apart)
      echo "Error: the held reset lets Mr open (rst up to $&highest V, vin and vdiff up to $&widest V apart)"
    else
      * The level that Mr would store if it opened now: Vdiff less C1/C2 times what Vsf has still to recover
      * from the reset's kick, because the follower goes on recovering after Mr opens (review D31).
      let vsf_end = v(xdut.vsf)[points-1]
      let stored = v(xdut.vdiff) - c1_units * (vsf_end - v(xdut.vsf))
      let level = stored[points-1]

      * the last sample at which the stored level lies outside the band around its value at the end
      let outside = (time ge start) * (abs(stored - level) gt band)
      let last = vecmax(time * outside)
      if last lt start
        echo "Error: the stored level stays inside the band from the start of the held reset at $&start s"
      else
        let settling_us = (last - start) * 1e6
        let hold_us = (ending - start) * 1e6
        echo "held reset: start $&start s, held $&hold_us us, level $&level V"
        let held = 1
      end
    end
  end
end

if held eq 1
  let margin_us = opening_us - settling_us
  echo "refractory_us = $&refractory_us"
  echo "opening_us = $&opening_us"
  echo "settling_us = $&settling_us"
  echo "margin_us = $&margin_us"
end
.endc
.end
