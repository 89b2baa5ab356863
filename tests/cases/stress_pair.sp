* oxide stress test circuit

* stand-in device so that no PDK is needed; the script reads only its nodes
.subckt sg13_hv_nmos d g s b w=1u l=1u
rgs g s 1meg
rgd g d 1meg
.ends

.subckt pair top mid bot gate
xupper top gate mid bot sg13_hv_nmos w=1u l=1u
xlower mid gate bot bot sg13_hv_nmos w=1u l=1u
.ends

* the gate rises to 3 V at 1 us and falls back at 3 us; top sits at 3.5 V, mid at 1.0 V
vgate gate 0 pwl(0 0 1u 3 2u 3 3u 0 4u 0)
vtop top 0 dc 3.5
vmid mid 0 dc 1.0
xdut top mid 0 gate pair

.control
set num_threads=1
tran 10n 4u
write stress.raw
.endc
.end
