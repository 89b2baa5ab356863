* nitidrail model fit of ldo_fast, free nodes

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
xbias vin 0 ibias en_hv gl_pd boost tail 0 bias_n ldo_bias
vtail tail 0 dc 0.4

* output and pass gate held at their levels for the lightest load
vvout vout 0 dc 1.2
vpg pg vin dc -@VSG_LOW@
xfast vin 0 vout pg bias_n boost tail ldo_fast

* currents into the gate lines and the source nodes of the two paths
* These reach ldo_fast's internal nodes by name, so a renamed node leaves its source on a node of its
* own and the run stops on a singular matrix.
igate_n 0 xfast.gate_n dc 0
igate_p xfast.gate_p 0 dc 0
ipull_p xfast.sp 0 dc 0
ipush_n 0 xfast.sn dc 0

.control
set num_threads=1

* rest levels
op
let sn = v(xfast.sn)
let sp = v(xfast.sp)
let gate_n = v(xfast.gate_n)
let gate_p = v(xfast.gate_p)
let pg_current = i(vpg)
echo "fit rest $&sn $&sp $&gate_n $&gate_p $&pg_current"

* gate lines against the current forced into them, fine and coarse
dc igate_n 0 100n 1n
wrdata model_fast_gate_n_fine.txt v(xfast.gate_n)
dc igate_n 0 2u 20n
wrdata model_fast_gate_n.txt v(xfast.gate_n)
dc igate_p 0 100n 1n
wrdata model_fast_gate_p_fine.txt v(xfast.gate_p)
dc igate_p 0 2u 20n
wrdata model_fast_gate_p.txt v(xfast.gate_p)

* cross feeds, each diode's current copied into the other path's gate line
dc ipull_p 0 20u 0.1u
wrdata model_fast_copy_m.txt v(xfast.sp) v(xfast.gate_n)
dc ipush_n 0 20u 0.1u
wrdata model_fast_copy_n.txt v(xfast.sn) v(xfast.gate_p)
.endc
.end
