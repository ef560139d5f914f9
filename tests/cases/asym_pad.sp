Asymmetric L pad with its shunt at port 1
* S11 = -1/2, S22 = 1/8, S21 = S12 = 1/4, so B1 = 39/32 and B2 = 3/4
vin a 0 dc 0 ac 1 portnum 1 z0 50
rshunt a 0 20
rseries a b 50
vout b 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1

* Sweep S-parameters on a 7 GHz grid
sp lin 18 1e9 120e9
let Rbase=50
wrs2p asym_pad.s2p
.endc
.end
