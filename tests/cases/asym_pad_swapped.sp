Asymmetric L pad with its shunt at port 2
* The shunt-at-port-1 pad turned around, so B1 here is that pad's B2 (3/4)
vin a 0 dc 0 ac 1 portnum 1 z0 50
rseries a b 50
rshunt b 0 20
vout b 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1

* Sweep S-parameters on a 7 GHz grid
sp lin 18 1e9 120e9
let Rbase=50
wrs2p asym_pad_swapped.s2p
.endc
.end
