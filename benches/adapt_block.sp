* ldo_adapt added tail and replica sink currents

.include fixture.inc
vvin vin 0 {vdd}

* enable the bias block with boost low, its own legs on sources of their own
vpd_low pd 0 dc 0
ven en_hv 0 dc {vdd}
vboost boost 0 dc 0
xbias vin 0 ibias en_hv pd boost tail_bias rsink_bias bias_n ldo_bias
vtail_bias tail_bias 0 dc 0.3
vrsink_bias rsink_bias 0 dc 0.2

* feed the sense current from vin and hold the outputs through ammeters
isense vin isense dc 0
vtail tail 0 dc 0.3
vrsink rsink 0 dc 0.2
xadapt vin 0 isense bias_n pd tail rsink ldo_adapt

.control
set num_threads=1

* step the load, with a sense current of (Iload + 1.5 uA)/400
foreach load 10 20 50 100 250 500
  let sense = ($load*1e-6 + 1.5e-6)/400
  alter isense dc = $&sense
  op
  let tail_add = -1e6*i(vtail)
  let rsink_add = -1e6*i(vrsink)
  echo "tail_add_{$load}_ua = $&tail_add"
  echo "rsink_add_{$load}_ua = $&rsink_add"
end

* sweep the sense current past full load to read the ceiling
dc isense 0 4u 20n
let swept = -1e6*i(vtail)
let ceiling = vecmax(swept)
echo "tail_ceiling_ua = $&ceiling"
.endc
.end
