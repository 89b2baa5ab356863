* nitidrail top level

.subckt nitidrail vin vss vout vref ibias vddl clk pd ready
xanalog vin vss vout vref ibias vddl pd boost vfb vfb seq_reset nitidrail_analog

* The sequencer is reset by seq_reset from ldo_por: high while gl_pd is high (power-down, until the
* shifter has enabled the bias) and for about 1 us after vddl returns from a loss, so that an
* enable from power-down, a first power-on and a return of vddl each start with boost.
xsequencer vddl vss clk seq_reset boost ready ldo_sequencer
.ends nitidrail
