* nitidrail model fit of ldo_core

.include @HEADER@
.include @NETLIST@
.param boost=0
vvin vin 0 {vdd}
vvddl vddl 0 {vddl}

* bias current from vin through an ammeter, compliance ends 0.1 V below vin
bbias vin ibias_src i = 1u*min(1, max(v(vin)-v(ibias_src), 0)/0.1)
vibias ibias_src ibias dc 0

* shifter and bias block enabled, boost from a logic source through 1 kOhm
vpd pd_src 0 dc 0
rpd pd_src pd 1k
vboost boost_src 0 dc {boost*vddl}
rboost boost_src boost 1k
xshift vin vddl 0 pd boost pgup_b en_hv gl_pd boost_hv boost_b vout vddl_low ldo_shift
xbias vin 0 ibias en_hv gl_pd boost tail_bias rsink_bias bias_n ldo_bias

* ammeters in the tail and the replica sink
vtail tail tail_bias dc 0
vrsink rsink rsink_bias dc 0

* extra tail and replica currents, as ldo_adapt adds them under load
itail_extra tail 0 dc 0
irsink_extra rsink 0 dc 0

* inputs, output and pass gate held, the pass gate falls 0.6 V in 100 ns for the nulling MOS limit
vvref vref 0 dc 1.0
vvfb vfb 0 dc 1.0 ac 0
vvout vout 0 dc 1.2 ac 0
vpg pg vin dc -0.6 ac 0 pwl(0 -0.6 1u -0.6 1.1u -1.2 3u -1.2)
xcore vin 0 vref vout pg tail rsink boost_hv boost_b vfb_div vfb ldo_core

.control
set num_threads=1

* operating point
op
let pin_current = i(vibias)
let pin_voltage = v(ibias)
let tail_current = i(vtail)
let rsink_current = i(vrsink)
let vout_current = -i(vvout)
let tap_voltage = v(vfb_div)
let gate_voltage = v(vin) - v(pg)
echo "fit ibias_a $&pin_current"
echo "fit ibias_v $&pin_voltage"
echo "fit tail_a $&tail_current"
echo "fit rsink_a $&rsink_current"
echo "fit vout_a $&vout_current"
echo "fit vfb_div_v $&tap_voltage"
echo "fit vsg_v $&gate_voltage"

* first-stage output current against the input difference
dc vvfb 0.8 1.2 0.005
wrdata model_core_dc.txt i(vpg)

* admittance of the pass-gate node and current of the compensation branch into vout
alter vpg ac = 1
ac dec 10 100 10meg
wrdata model_core_ac.txt i(vpg) i(vvout)

* admittance of the output node
alter vpg ac = 0
alter vvout ac = 1
ac dec 10 100 10meg
wrdata model_core_ac_vout.txt i(vvout)
alter vvout ac = 0

* nulling MOS limit as the pass gate falls
tran 1n 3u
wrdata model_core_tran.txt i(vpg)

* first stage with the tail raised and the pass gate at full load
alter itail_extra dc = @TAIL_EXTRA@
alter vpg dc = -@VSG_HIGH@
op
let tail_current = i(vtail) + @TAIL_EXTRA@
echo "fit tail_high_a $&tail_current"
dc vvfb 0.8 1.2 0.005
wrdata model_core_dc_high.txt i(vpg)
alter itail_extra dc = 0
alter vpg dc = -0.6

* nulling MOS with the replica current raised
foreach extra @REPLICA_EXTRA@
  alter irsink_extra dc = $extra
  op
  let rsink_current = i(vrsink) + $extra
  echo "fit replica $extra $&rsink_current"
  alter vpg ac = 1
  ac dec 10 100 10meg
  wrdata model_core_ac_$extra i(vpg) i(vvout)
  alter vpg ac = 0
  tran 1n 3u
  wrdata model_core_tran_$extra i(vpg)
end
alter irsink_extra dc = 0

* boost held high
alterparam boost = 1
reset
op
let tail_current = i(vtail)
let clamp_voltage = v(boost_hv)
echo "fit tail_boost_a $&tail_current"
echo "fit boost_hv_v $&clamp_voltage"
alter vpg ac = 1
ac dec 10 100 10meg
wrdata model_core_ac_boost.txt i(vpg) i(vvout)
.endc
.end
