* loop with a known gain for the loop-gain measurement

* inverting transconductor into R and C, 60 dB with a pole at 1 kHz
gamp out 0 vfb 0 1m
rout out 0 1meg
cout out 0 159.155p

* return path through 100 kOhm into 1 pF at the amplifier input, a second pole at 1.59 MHz
rsource out vfb_div 100k
cinput vfb 0 1p

* probe
vinject vfb vfb_div dc 0 ac 0
iinject 0 vfb dc 0 ac 0

.include LOOP_GAIN_INC
.end
