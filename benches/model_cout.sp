* nitidrail model fit of ldo_cout

.include @HEADER@
.include @NETLIST@
vvout vout 0 dc 1.2 ac 1
xcout vout 0 ldo_cout

.control
set num_threads=1

* admittance of the output capacitor
ac dec 10 10k 1meg
wrdata model_cout_ac.txt i(vvout)
.endc
.end
