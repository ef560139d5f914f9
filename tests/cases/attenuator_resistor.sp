Half-power pi attenuator behind plain source resistors
* The loads are noiseless (noisy=0) so that, as with port sources, the input
* noise leaves out the load's own noise.

* Source resistor at the run temperature
vs1 src1 0 dc 0 ac 1
rs1 src1 in1 50
r11 in1 0 291.4213562
r12 in1 out1 17.67766953
r13 out1 0 291.4213562
rl1 out1 0 50 noisy=0

* Source resistor held at 290 K
* Hold rs2 at 290 K with dtemp (68.15 K below the run's 85 C). In ngspice 45
* an instance temp= sets the noise temperature to TNOM plus the value given,
* so temp=16.85 would make its noise at 317 K.
vs2 src2 0 dc 0 ac 1
rs2 src2 in2 50 dtemp=-68.15
r21 in2 0 291.4213562
r22 in2 out2 17.67766953
r23 out2 0 291.4213562
rl2 out2 0 50 noisy=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option temp=85

* Take noise with the source at 85 C
noise v(out1) vs1 lin 11 55e9 65e9
setplot noise1
wrdata attenuator_resistor_85c_noise.txt inoise_spectrum onoise_spectrum

* Take noise with the source at 290 K
noise v(out2) vs2 lin 11 55e9 65e9
setplot noise3
wrdata attenuator_held290_85c_noise.txt inoise_spectrum onoise_spectrum
.endc
.end
