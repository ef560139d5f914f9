Half-power pi attenuator between port sources
* S21 is 1/sqrt(2), so the loss is exactly 2 and K is exactly 1.25
vin in 0 dc 0 ac 1 portnum 1 z0 50
r1 in 0 291.4213562
r2 in out 17.67766953
r3 out 0 291.4213562
vout out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Sweep S-parameters on a 7 GHz grid
* The grid is coarse on purpose. 60 GHz falls between two points and the
* 58 to 62 GHz band holds none, so both band edges are interpolated.
sp lin 18 1e9 120e9
let Rbase=50
wrs2p attenuator.s2p

* Take noise at 290 K
option temp=16.85
noise v(out) vin lin 11 55e9 65e9
setplot noise1
wrdata attenuator_290k_noise.txt inoise_spectrum onoise_spectrum

* Take noise at 85 C
option temp=85
noise v(out) vin lin 11 55e9 65e9
setplot noise3
wrdata attenuator_85c_noise.txt inoise_spectrum onoise_spectrum
.endc
.end
