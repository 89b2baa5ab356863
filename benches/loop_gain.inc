* loop gain by voltage and current injection at the amplifier input

* The circuit places vinject (plus side vfb, minus side vfb_div) in series at the break and
* iinject from ground into vfb, both with ac 0. Two AC runs give the loop gain with the
* divider's loading in place, after Tian's method.
.control
set num_threads=1

* inject voltage, then current
alter vinject ac = 1
alter iinject ac = 0
ac dec 40 10 1g
let vfirst = v(vfb)
let ifirst = i(vinject)
alter vinject ac = 0
alter iinject ac = 1
ac dec 40 10 1g
let vsecond = v(vfb)
let isecond = i(vinject)
let loop = -1/(1 - 1/(2*(ac1.ifirst*vsecond - ac1.vfirst*isecond) + ac1.vfirst + isecond))
let gain = db(loop)
let phase = 180/pi*cph(loop)
wrdata loop.txt gain phase

* margins
meas ac ugf when gain=0 fall=1
meas ac phase_ugf find phase at=ugf
let pm = 180 + phase_ugf

* gain margin where the phase first reaches -180 degrees above the crossover, interpolated between
* sweep points, else the attenuation at the top of the sweep
let margin = -gain[length(gain)-1]
let k = 0
while k < length(phase)
  if real(frequency[k]) > ugf
    if phase[k] <= -180
      let share = (-180 - phase[k-1])/(phase[k] - phase[k-1])
      let margin = -(gain[k-1] + share*(gain[k] - gain[k-1]))
      break
    end
  end
  let k = k + 1
end
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf"
echo "gain_margin_db = $&margin"
.endc
