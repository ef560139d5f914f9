Rielna trial settling
.include $ROOT/cells/rielna.spice

* Solve with KLU, which ran a trim deck on the extracted macro a fifth
* faster than the default solver with the same figures
.option klu

.param iref_val=94.5u code3=0 tedge=2n

* supplies through the bond wires' resistance
* Their inductance rings against the on-chip decoupling during optran's
* ramp and stopped it at fast_cold and 85 C. The step of this bench changes
* the supply current too little for it to matter.
vsup sup 0 {vdd}
rbw sup vcc_rf 0.5
vsuplo suplo 0 {vdd_lo}
rbwlo suplo vdd_lo 0.5

* 50 ohm ports
rsrc rf_in 0 50
rload rf_out 0 50

* tester reference current
* optran leaves an independent current source at a tenth of its value, so
* each DC current here is a transconductance from a 1 V source.
vunit unit 0 1
giref 0 iref unit 0 {iref_val}
rtester iref 0 1meg
ctester iref 0 2p

* code 16 stepped to 24 at tedge
* The steps have the 50 ps edges of the logic's outputs and pass through the
* kit buffers in the top level, as in the search.
vc4 cd4 0 {vdd_lo}
vc3 cd3 0 pwl(0 {code3*vdd_lo} {tedge} {code3*vdd_lo} {tedge+50p} {vdd_lo})
vc2 cd2 0 0
vc1 cd1 0 0
vc0 cd0 0 0
vch cdh 0 0
vstb stb 0 0

xdut rf_in rf_out vcc_rf vdd_lo 0 iref cd0 cd1 cd2 cd3 cd4 cdh stb cmp rielna

.save @l.xdut.xlc.lseries[i] xdut.vsense

.control
set num_threads=1
* Take every operating point from a supply ramp of 500 ns held to 1 us,
* repeated after each reset. Newton's method alone finds no operating point
* with the self-biased reference and the core's self-heating together, and
* the ramp at reltol=1e-4 takes three times as long for the same vsense.
* Shorter ramps failed with 'timestep too small' at fast_cold and 85 C.
option reltol=1e-3 method=gear
optran 1 0 0 10n 1u 500n

* final values at code 24
alterparam code3=1
reset
option reltol=1e-3 method=gear
optran 1 0 0 10n 1u 500n
op
let current = -@l.xdut.xlc.lseries[i]
let sense = v(xdut.vsense)
set final_current = "$&current"
set final_sense = "$&sense"

* starting values at code 16
alterparam code3=0
reset
option reltol=1e-3 method=gear
optran 1 0 0 10n 1u 500n
op
let current = -@l.xdut.xlc.lseries[i]
let sense = v(xdut.vsense)
set start_current = "$&current"
set start_sense = "$&sense"

* step, then read at the strobe, 20 ns after the code edge
* The step runs at reltol=1e-3 like the trim transients, because its own
* operating point failed at slow_cold with reltol=1e-4.
tran 20p 22.5n
let icore = -@l.xdut.xlc.lseries[i]
meas tran strobe_current find icore at=22n
meas tran strobe_sense find v(xdut.vsense) at=22n
meas tran dip_current min icore from=2n to=22n

* residuals in LSB of the same step
let lsb_current = ($start_current - $final_current)/8
let lsb_sense = ($start_sense - $final_sense)/8
let current_residual = abs(strobe_current - $final_current)/lsb_current
let sense_residual = abs(strobe_sense - $final_sense)/lsb_sense
let dip = ($final_current - dip_current)/lsb_current
let lsb_microamp = 1e6*lsb_current
let worst = current_residual
if sense_residual gt current_residual
  let worst = sense_residual
end
echo "lsb_ua = $&lsb_microamp"
echo "current_residual_lsb = $&current_residual"
echo "sense_residual_lsb = $&sense_residual"
echo "current_dip_lsb = $&dip"
echo "trial_settle_lsb = $&worst"
.endc
.end
