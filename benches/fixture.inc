* nitidrail bench fixture

* reference through the resistance of its buffer
vref_src vref_src 0 dc 1.0
rref vref_src vref 10k

* bias current from vin, compliance ends 0.1 V below vin
bbias vin ibias i = 1u*min(1, max(v(vin)-v(ibias), 0)/0.1)

* logic supply
vvddl vddl 0 {vddl}

* regulator blocks above the leaf cells
.include ../ip/ldo_core.sp
.include ../ip/nitidrail_analog.sp
