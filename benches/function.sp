Rielna function
.include $ROOT/cells/rielna.spice
.include $ROOT/benches/whole_circuit.inc

* Solve with KLU, which ran a trim deck on the extracted macro a fifth
* faster than the default solver with the same figures
.option klu

.param iref_val=94.5u tramp=20n
.param codein4=0 codein3=0 codein2=0 codein1=0 codein0=0 loadat=0
.param burst_dbm=-40 tburst=300n

* 50 ohm ports, 60 GHz burst after the search
* The EMF amplitude gives burst_dbm of available power into 50 ohm.
vburst rf_src 0 dc 0 sin(0 {sqrt(8*50*1e-3*pwr(10,burst_dbm/10))} 60g {tburst} 0 0)
rsrc rf_src rf_in 50
rload rf_out 0 50

.save @l.xdut.xlc.lseries[i] trim_done rf_out rf_src i(vsup) i(vsuplo) vcc_rf vdd_lo

.control
set num_threads=1
option reltol=1e-3

* search, then quiet output, power and the burst
tran 50p 301.5n
meas tran finished when v(trim_done)=0.4 rise=1
meas tran out_mean avg v(rf_out) from=280n to=300n
meas tran out_rms rms v(rf_out) from=280n to=300n
let quiet = 10*log10(1000*(out_rms^2 - out_mean^2 + 1e-30)/50)
echo "quiet_out_dbm = $&quiet"
let rail_power = -v(vcc_rf)*i(vsup) - v(vdd_lo)*i(vsuplo)
meas tran power avg rail_power from=280n to=300n
let power_milliwatt = 1000*power
echo "power_mw = $&power_milliwatt"

* gain over the last half nanosecond of the burst
meas tran in_mean avg v(rf_src) from=301n to=301.5n
meas tran in_rms rms v(rf_src) from=301n to=301.5n
meas tran burst_mean avg v(rf_out) from=301n to=301.5n
meas tran burst_rms rms v(rf_out) from=301n to=301.5n
let out_power = (burst_rms^2 - burst_mean^2)/50
let available = (in_rms^2 - in_mean^2)/(4*50)
let gain = 10*log10(out_power/available)
echo "burst_gain_db = $&gain"
.endc
.end
