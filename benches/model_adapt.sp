* nitidrail model fit of ldo_adapt

.include @HEADER@
.include @NETLIST@
vvin vin 0 {vdd}
vvddl vddl 0 {vddl}

* bias current from vin through an ammeter, compliance ends 0.1 V below vin
bbias vin ibias_src i = 1u*min(1, max(v(vin)-v(ibias_src), 0)/0.1)
vibias ibias_src ibias dc 0

* shifter and bias block enabled, boost low
vpd pd_src 0 dc 0
rpd pd_src pd 1k
vboost boost 0 dc 0
xshift vin vddl 0 pd boost pgup_b en_hv gl_pd boost_hv boost_b vout vddl_low ldo_shift
xbias vin 0 ibias en_hv gl_pd boost tail_bias rsink_bias bias_n ldo_bias

* ammeters in the tail, the replica sink, the sense line and the pass drain
vtail tail tail_bias dc 0
vrsink rsink rsink_bias dc 0
vsense isense_pass isense dc 0
vpass pass_drain vout dc 0

* pair balanced, output held and pass gate swept, with the core's replica on rsink
vvref vref 0 dc 1.0
vvfb vfb 0 dc 1.0
vvout vout 0 dc 1.2
vpg pg vin dc -0.6
xcore vin 0 vref vout pg tail rsink boost_hv boost_b vfb_div vfb ldo_core
xpass vin 0 pg pass_drain pgup_b pd isense_pass bias_n ldo_pass
xadapt vin 0 isense bias_n gl_pd tail_bias rsink_bias ldo_adapt

* probes of the sense node's and the tail's admittance
iprobe 0 isense dc 0 ac 0
itprobe tail 0 dc 0 ac 0

.control
set num_threads=1

* tail and replica currents against the pass current
dc vpg -0.3 -1.2 -5m
wrdata model_adapt_dc.txt i(vpass) i(vsense) v(isense) i(vtail) i(vrsink)

* capacitance of the sense node over the load range
alter iprobe ac = 1
foreach point @SENSE_POINTS@
  alter vpg dc = -$point
  op
  let drain = i(vpass)
  echo "fit sensepoint $point $&drain"
  ac lin 1 1meg 1meg
  let sense_c = imag(1/v(isense))/(2*pi*frequency)
  echo "fit sensecap $point $&sense_c"
end
alter iprobe ac = 0

* tail against a current drawn from it, at the lightest and the full load
alter itprobe ac = 1
alter vpg dc = -@VSG_LOW@
op
let tail_v = v(tail)
let tail_a = i(vtail)
echo "fit tail_low $&tail_v $&tail_a"
ac dec 20 10k 100meg
wrdata model_adapt_tail_low.txt v(tail) i(vpg)
alter vpg dc = -@VSG_HIGH@
op
let tail_v = v(tail)
let tail_a = i(vtail)
echo "fit tail_high $&tail_v $&tail_a"
ac dec 20 10k 100meg
wrdata model_adapt_tail_high.txt v(tail) i(vpg)
.endc
.end
