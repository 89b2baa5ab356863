* ldo_cout output capacitor

.subckt ldo_cout vout vss
* 50 pF as eight 6.25 pF MIM plates of 64.5 um square, each under the 5625 um2 device limit
xc1 vout vss cap_cmim w=64.5u l=64.5u
xc2 vout vss cap_cmim w=64.5u l=64.5u
xc3 vout vss cap_cmim w=64.5u l=64.5u
xc4 vout vss cap_cmim w=64.5u l=64.5u
xc5 vout vss cap_cmim w=64.5u l=64.5u
xc6 vout vss cap_cmim w=64.5u l=64.5u
xc7 vout vss cap_cmim w=64.5u l=64.5u
xc8 vout vss cap_cmim w=64.5u l=64.5u
.ends ldo_cout
