* nitidrail model load step

* 10 to 500 uA and back with 5 us edges, tapered to zero below 0.3 V
vctl ctl 0 pwl(0 10u 40u 10u 45u 500u 85u 500u 90u 10u 150u 10u)
bload vout 0 i = v(ctl)*min(1, max(v(vout), 0)/0.3)

