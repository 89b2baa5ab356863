* two-stage Miller loop with a known beta gm1 RC for the loop measurements

* first stage: gm1 25 uS into 100 MOhm at pg, output stage gm6 267 uS into 50 pF and 1 MOhm
.subckt core pg vout vfb
gfirst 0 pg vfb 0 25u
rfirst pg 0 100meg
cpg pg 0 1p
* CC 10 pF in series with RC 22.7 kOhm from pg through node xcomp_x to vout, named as in the extracted core
ccc pg xcomp_x 10p
rrc xcomp_x vout 22.7k
.ends core
.subckt loop vout vfb_div vfb
xcore pg vout vfb core
gsecond vout 0 pg 0 267u
rload vout 0 1meg
cload vout 0 50p
* divider of 5:6, 1.2 MOhm
rtop vout vfb_div 200k
rbottom vfb_div 0 1meg
.ends loop

xdut vout vfb_div vfb loop

* probe
vinject vfb vfb_div dc 0 ac 0
iinject 0 vfb dc 0 ac 0

.include LOOP_GAIN_INC
.include LOOP_RC_INC
.end
