* nitidrail model fit of ldo_pass

.include @HEADER@
.include @NETLIST@
.param vsg=0.6
vvin vin 0 {vdd}

* gate held below vin and drain held, both through ammeters, pull-up and discharge off
vpg pg vin dc {-vsg} ac 0
vvout vout 0 dc 1.2 ac 0
vpgup pgup_b 0 dc {vdd}
vpd pd 0 dc 0
visense isense 0 dc 0.6
xpass vin 0 pg vout pgup_b pd isense 0 ldo_pass

.control
set num_threads=1

* drain current against gate and drain voltage
dc vpg -0.3 -1.2 -5m vvout 1.1 1.3 0.1
wrdata model_pass_dc.txt i(vvout)

* gate and drain admittances at 1 MHz over the working range
foreach point 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0
  alterparam vsg = $point
  reset
  op
  let drain = i(vvout)
  echo "fit point $point $&drain"
  alter vpg ac = 1
  alter vvout ac = 0
  ac lin 1 1meg 1meg
  let gate_re = real(-i(vpg))
  let gate_im = imag(-i(vpg))
  let cross_re = real(i(vvout))
  let cross_im = imag(i(vvout))
  echo "fit gate $point $&gate_re $&gate_im $&cross_re $&cross_im"
  alter vpg ac = 0
  alter vvout ac = 1
  ac lin 1 1meg 1meg
  let drain_re = real(-i(vvout))
  let drain_im = imag(-i(vvout))
  echo "fit drain $point $&drain_re $&drain_im"
end
.endc
.end
