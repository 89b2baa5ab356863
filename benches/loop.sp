* nitidrail loop gain broken at the divider

.include steady.inc
.param iload=10u
vvin vin 0 {vdd}

* load tapered to zero below 0.3 V
bload vout 0 i = {iload}*min(1, max(v(vout), 0)/0.3)

* test signal in series between the divider tap and the amplifier input, which keeps the divider's
* loading in place and leaves the loop closed at DC
vinject vfb vfb_div dc 0 ac 1
xdut vin 0 vout vref ibias vddl pd boost vfb_div vfb nitidrail_analog

.control
set num_threads=1
ac dec 40 10 1g
let loop = -v(vfb_div)/v(vfb)
let gain = db(loop)
let phase = 180/pi*cph(loop)
wrdata loop.txt gain phase
meas ac ugf when gain=0 fall=1
meas ac phase_ugf find phase at=ugf
let pm = 180 + phase_ugf

* gain margin where the phase first reaches -180 degrees above the crossover, else the gain at the top of the sweep
let margin = -gain[length(gain)-1]
let k = 0
while k < length(phase)
  if frequency[k] > ugf
    if phase[k] <= -180
      let margin = -gain[k]
      break
    end
  end
  let k = k + 1
end
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf"
echo "gain_margin_db = $&margin"
.endc
.end
