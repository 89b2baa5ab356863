* ldo_divider feedback divider

.subckt ldo_divider vout vfb vss
* six equal rhigh units of about 200 kOhm (1 um wide for 0.25 % ratio error at 3 sigma), vfb = 5/6 vout
xr1 vout vfb vss rhigh w=1u l=135u
xr2 vfb n2 vss rhigh w=1u l=135u
xr3 n2 n3 vss rhigh w=1u l=135u
xr4 n3 n4 vss rhigh w=1u l=135u
xr5 n4 n5 vss rhigh w=1u l=135u
xr6 n5 vss vss rhigh w=1u l=135u

* end dummies
xrd1 vss vss vss rhigh w=1u l=135u
xrd2 vss vss vss rhigh w=1u l=135u
.ends ldo_divider
