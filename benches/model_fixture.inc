* nitidrail model bench fixture

* reference through the resistance of its buffer
vref_src vref_src 0 dc 1.0
rref vref_src vref 10k

* bias current from vin, compliance ends 0.1 V below vin
bbias vin ibias i = 1u*min(1, max(v(vin)-v(ibias), 0)/0.1)

* logic supply, pd low and boost low through 1 kOhm, as after wake-up
vvddl vddl 0 {vddl}
vpd pd_src 0 dc 0
rpd pd_src pd 1k
vboost boost_src 0 dc 0
rboost boost_src boost 1k
xwire_boost boost 0 cparasitic c=10f
vvin vin 0 {vdd}
