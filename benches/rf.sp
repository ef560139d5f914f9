Rielna RF
.include $ROOT/cells/rielna.spice

.param code4=1 code3=0 code2=0 code1=0 code0=0 half=0 vlo_on=1
.param iref_val=94.5u vsupply=vdd lbond=1n

* supplies through bond wires
vsup sup 0 {vsupply}
lbw sup sup_r {lbond}
rbw sup_r vcc_rf 0.5
vsuplo suplo 0 {vdd_lo*vlo_on}
lbwlo suplo suplo_r {lbond}
rbwlo suplo_r vdd_lo 0.5
vvddref vddref 0 {vdd}

* 50 ohm ports
* Port sources add no noise of their own in .noise, so rfmeas adds the
* source's share at 290 K whatever the run's temperature.
vin rf_in 0 dc 0 ac 1 portnum 1 z0 50
vout rf_out 0 dc 0 ac 0 portnum 2 z0 50

* tester reference current
* optran leaves an independent current source at a tenth of its value, so
* each DC current here is a transconductance from a 1 V source.
vunit unit 0 1
giref 0 iref unit 0 {iref_val}
rtester iref 0 1meg
ctester iref 0 2p

* code from the logic side
vc0 cd0 0 {code0*vdd_lo*vlo_on}
vc1 cd1 0 {code1*vdd_lo*vlo_on}
vc2 cd2 0 {code2*vdd_lo*vlo_on}
vc3 cd3 0 {code3*vdd_lo*vlo_on}
vc4 cd4 0 {code4*vdd_lo*vlo_on}
vch cdh 0 {half*vdd_lo*vlo_on}
vstb stb 0 0

xdut rf_in rf_out vcc_rf vdd_lo 0 iref cd0 cd1 cd2 cd3 cd4 cdh stb cmp rielna

.control
set num_threads=1
* Take every operating point from a supply ramp of 500 ns held to 1 us,
* repeated after each reset. Newton's method alone finds no operating point
* with the self-biased reference and the core's self-heating together, and
* the ramp at reltol=1e-4 takes three times as long for the same vsense.
* Shorter ramps, or steps of 10 ns that cannot follow the supply's bond-wire
* ringing, failed with 'timestep too small' at fast_cold and 85 C.
option reltol=1e-3 method=gear
optran 1 0 0 1n 1u 500n
set tcorner = $temp
set searchtemp = $temp

* Shorten the bond wires for the DC searches
* They ring against the on-chip decoupling during optran's ramp, which
* stopped it at fast_cold and 85 C. The RF runs have them back.
alterparam lbond=1f
op
let supply = v(vddref)
set vcorner = "$&supply"

* DC trim search
set code = 0
set weight = 16
repeat 5
  let trial = $code + $weight
  set trialcode = "$&trial"
  let bit4 = floor(trial/16) - 2*floor(trial/32)
  let bit3 = floor(trial/8) - 2*floor(trial/16)
  let bit2 = floor(trial/4) - 2*floor(trial/8)
  let bit1 = floor(trial/2) - 2*floor(trial/4)
  let bit0 = trial - 2*floor(trial/2)
  alterparam code4=$&bit4
  alterparam code3=$&bit3
  alterparam code2=$&bit2
  alterparam code1=$&bit1
  alterparam code0=$&bit0
  alterparam half=0
  reset
  option reltol=1e-3 method=gear
  optran 1 0 0 1n 1u 500n
  option temp=$searchtemp
  op
  if v(xdut.vsense) > v(xdut.vref)
    set code = $trialcode
  end
  let nextweight = $weight/2
  set weight = "$&nextweight"
end

echo "code = $code"
let bit4 = floor($code/16) - 2*floor($code/32)
let bit3 = floor($code/8) - 2*floor($code/16)
let bit2 = floor($code/4) - 2*floor($code/8)
let bit1 = floor($code/2) - 2*floor($code/4)
let bit0 = $code - 2*floor($code/2)
alterparam code4=$&bit4
alterparam code3=$&bit3
alterparam code2=$&bit2
alterparam code1=$&bit1
alterparam code0=$&bit0
alterparam half=1
alterparam lbond=1n
reset
option reltol=1e-3 method=gear
optran 1 0 0 1n 1u 500n
option temp=$searchtemp
op

let current = -1000*@l.xdut.xlc.lseries[i]
echo "icore_ma = $&current"

* S-parameters and noise at the trimmed code
sp lin 239 1e9 120e9
let Rbase=50
wrs2p rf_trim.s2p
noise v(rf_out) vin lin 21 55e9 65e9
setplot previous
set wr_vecnames
set wr_singlescale
wrdata rf_noise.txt inoise_spectrum onoise_spectrum

* untrimmed: code 0 with vdd_lo off
alterparam code4=0
alterparam code3=0
alterparam code2=0
alterparam code1=0
alterparam code0=0
alterparam half=0
alterparam vlo_on=0
reset
option reltol=1e-3 method=gear
optran 1 0 0 1n 1u 500n
op
let current = -1000*@l.xdut.xlc.lseries[i]
echo "icore_code0_ma = $&current"
sp lin 239 1e9 120e9
let Rbase=50
wrs2p rf_code0.s2p

* search at 2.5 V and 27 C on this process
alterparam vlo_on=1
alterparam lbond=1f
alterparam vsupply=2.5
set searchtemp = 27
set code = 0
set weight = 16
repeat 5
  let trial = $code + $weight
  set trialcode = "$&trial"
  let bit4 = floor(trial/16) - 2*floor(trial/32)
  let bit3 = floor(trial/8) - 2*floor(trial/16)
  let bit2 = floor(trial/4) - 2*floor(trial/8)
  let bit1 = floor(trial/2) - 2*floor(trial/4)
  let bit0 = trial - 2*floor(trial/2)
  alterparam code4=$&bit4
  alterparam code3=$&bit3
  alterparam code2=$&bit2
  alterparam code1=$&bit1
  alterparam code0=$&bit0
  alterparam half=0
  reset
  option reltol=1e-3 method=gear
  optran 1 0 0 1n 1u 500n
  option temp=$searchtemp
  op
  if v(xdut.vsense) > v(xdut.vref)
    set code = $trialcode
  end
  let nextweight = $weight/2
  set weight = "$&nextweight"
end
echo "code_stored = $code"

* that code held at the corner's supply and temperature
let bit4 = floor($code/16) - 2*floor($code/32)
let bit3 = floor($code/8) - 2*floor($code/16)
let bit2 = floor($code/4) - 2*floor($code/8)
let bit1 = floor($code/2) - 2*floor($code/4)
let bit0 = $code - 2*floor($code/2)
alterparam code4=$&bit4
alterparam code3=$&bit3
alterparam code2=$&bit2
alterparam code1=$&bit1
alterparam code0=$&bit0
alterparam half=1
alterparam vsupply=$vcorner
alterparam lbond=1n
reset
option reltol=1e-3 method=gear
optran 1 0 0 1n 1u 500n
option temp=$tcorner
op
let current = -1000*@l.xdut.xlc.lseries[i]
echo "icore_stored_ma = $&current"
sp lin 239 1e9 120e9
let Rbase=50
wrs2p rf_stored.s2p
noise v(rf_out) vin lin 21 55e9 65e9
setplot previous
wrdata rf_stored_noise.txt inoise_spectrum onoise_spectrum
.endc
.end
