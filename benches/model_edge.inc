* nitidrail model fast load step

* 10 to 500 uA and back with 100 ns edges, tapered to zero below 0.3 V
vctl ctl 0 pwl(0 10u 20u 10u 20.1u 500u 30u 500u 30.1u 10u 40u 10u)
bload vout 0 i = v(ctl)*min(1, max(v(vout), 0)/0.3)
