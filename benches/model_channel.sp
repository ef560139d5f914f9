Rielna channel model
.model lna rielna_lna

* 50 ohm ports
vin rf_in 0 dc 0 ac 1 portnum 1 z0 50
vout rf_out 0 dc 0 ac 0 portnum 2 z0 50
nlna rf_in rf_out lna a1=@A1@ a3=@A3@ f0=@CENTRE@ q=@Q@ noise_factor=@NOISE_FACTOR@

* power sweep, one channel a power, from 50 ohm sources into 50 ohm loads
venvelope envelope 0 pwl(0 0 @RAMP@ 1)
vcarrier carrier 0 sin(0 1 @FREQUENCY@)
@SWEEP@

.control
pre_osdi @OSDI@
set num_threads=1
set wr_vecnames
set wr_singlescale

* S-parameters on the transistors' points and at the fitted centre
sp lin @BAND_POINTS@ @BAND_START@ @BAND_STOP@
let Rbase=50
wrs2p model_channel.s2p
sp lin 1 @CENTRE@ @CENTRE@
let Rbase=50
wrs2p model_centre.s2p

* Noise around the carrier
noise v(rf_out) vin lin 5 58e9 62e9
setplot previous
wrdata model_channel_noise.txt inoise_spectrum onoise_spectrum

* every power of the sweep in one transient
tran @STEP@ @STOP@ 0 @STEP@
wrdata model_sweep.txt @SWEEP_VECTORS@
.endc
.end
