* nitidrail model fit of ldo_fast, held nodes

.include @HEADER@
.include @NETLIST@
vvin vin 0 {vdd}
vvddl vddl 0 {vddl}

* bias current from vin, shifter and bias block enabled, boost low
bbias vin ibias i = 1u*min(1, max(v(vin)-v(ibias), 0)/0.1)
vpd pd_src 0 dc 0
rpd pd_src pd 1k
vboost boost 0 dc 0
xshift vin vddl 0 pd boost pgup_b en_hv gl_pd boost_hv boost_b vout vddl_low ldo_shift
xbias vin 0 ibias en_hv gl_pd boost tail_bias 0 bias_n ldo_bias

* tail held, and the bias block's tail legs on a source of their own, so that vtail sees only ldo_fast
vtail tail 0 dc 0.4 ac 0
vtail_bias tail_bias 0 dc 0.4

* output and pass gate held, and each internal node of the paths at its rest level, by name
vvout vout 0 dc 1.2 ac 0
vpg pg vin dc -@VSG_LOW@ ac 0
xfast vin 0 vout pg bias_n boost tail ldo_fast
vsn xfast.sn 0 dc @SN@ ac 0
vsp xfast.sp 0 dc @SP@ ac 0
vgate_n xfast.gate_n 0 dc @GATE_N@ ac 0
vgate_p xfast.gate_p 0 dc @GATE_P@ ac 0
vct xfast.ct 0 dc 0.4 ac 0

.control
set num_threads=1

* falling path against its source node, gate line at rest and raised
dc vsn @SN_LOW@ @SN_HIGH@ 2m
wrdata model_fast_fall.txt i(vsn) i(vpg)
alter vgate_n dc = @GATE_N_STEP@
dc vsn @SN_LOW@ @SN_HIGH@ 2m
wrdata model_fast_fall_step.txt i(vsn) i(vpg)
alter vgate_n dc = @GATE_N@

* rising path against its source node, pass gate at the lightest and the full load, and with the
* gate line lowered
dc vsp @SP_LOW@ @VIN@ 2m
wrdata model_fast_rise_low.txt i(vsp) i(vpg)
alter vgate_p dc = @GATE_P_STEP@
dc vsp @SP_LOW@ @VIN@ 2m
wrdata model_fast_rise_step.txt i(vsp) i(vpg)
alter vgate_p dc = @GATE_P@
alter vpg dc = -@VSG_HIGH@
dc vsp @SP_LOW@ @VIN@ 2m
wrdata model_fast_rise_high.txt i(vsp) i(vpg)
alter vpg dc = -@VSG_LOW@

* tail switch against vout, 50 and 150 mV from tail to ct
echo "fit switch_levels 0.4 0.35 0.25"
alter vct dc = 0.35
dc vvout 0 1.5 5m
wrdata model_fast_switch.txt i(vct)
alter vct dc = 0.25
dc vvout 0 1.5 5m
wrdata model_fast_switch_wide.txt i(vct)
alter vct dc = 0.4

* coupling capacitors
op
alter vvout ac = 1
ac lin 1 1meg 1meg
let cf = imag(i(vsn))/(2*pi*frequency)
let cu = imag(i(vsp))/(2*pi*frequency)
let ct = imag(i(vct))/(2*pi*frequency)
echo "fit coupling $&cf $&cu"
echo "fit coupling_tail $&ct"
alter vvout ac = 0

* capacitance of each node to ac ground
foreach node sn sp gate_n gate_p pg ct tail
  alter v$node ac = 1
  ac lin 1 1meg 1meg
  let node_c = -imag(i(v$node))/(2*pi*frequency)
  echo "fit node_$node $&node_c"
  alter v$node ac = 0
end

* gate to source capacitance of each common-gate device
alter vsn ac = 1
ac lin 1 1meg 1meg
let gate_c = imag(i(vgate_n))/(2*pi*frequency)
echo "fit gate_source_n $&gate_c"
alter vsn ac = 0
alter vsp ac = 1
ac lin 1 1meg 1meg
let gate_c = imag(i(vgate_p))/(2*pi*frequency)
echo "fit gate_source_p $&gate_c"
alter vsp ac = 0
.endc
.end
