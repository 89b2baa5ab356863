* beta gm1 RC of the Miller loop, after loop_gain.inc

* Well below the crossover the loop is beta gm1/(w CC), and CC and MRC carry one current, so
* (v(x) - v(vout))/(v(pg) - v(x)) is w RC CC. Their product is beta gm1 RC, with CC cancelled.
.control
let branchmag = mag((v(xdut.xcore.xcomp_x) - v(vout))/(v(xdut.pg) - v(xdut.xcore.xcomp_x)))
meas ac loop_low find gain at=10k
meas ac branch_low find branchmag at=10k
let product = exp(loop_low*ln(10)/20)*branch_low
echo "beta_gm1_rc = $&product"
.endc
