Rielna model fit on the transistor circuit
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @ROOT@/cells/rielna.spice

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
* The tone's EMF sits in series with the input port. It is 0 V with no
* small-signal part in .sp and .noise, so both see the plain ports.
vin port_in 0 dc 0 ac 1 portnum 1 z0 50
vout rf_out 0 dc 0 ac 0 portnum 2 z0 50

* single tone with a raised-cosine envelope
* The envelope is 0 at time 0, so the operating point sees no tone.
vlevel level 0 dc 0
venvelope envelope 0 pwl(0 0 @RAMP@ 1)
vcarrier carrier 0 sin(0 1 @FREQUENCY@)
btone rf_in port_in v = v(level)*0.5*(1 - cos(pi*v(envelope)))*v(carrier)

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
set wr_vecnames
set wr_singlescale

* Take every operating point from a supply ramp, as the rf bench does
* Newton's method alone finds none with the self-biased reference and the
* core's self-heating together.
option reltol=1e-3 method=gear
optran 1 0 0 1n 1u 500n
set searchtemp = $temp

* Shorten the bond wires for the DC search
* They ring against the on-chip decoupling during optran's ramp.
alterparam lbond=1f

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

* Load the code with the half unit, bond wires back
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

* S-parameters over the band, noise around the carrier
sp lin @BAND_POINTS@ @BAND_START@ @BAND_STOP@
let Rbase=50
wrs2p @NAME@.s2p

* Place the high tone at one output level over the small-signal gain
let high_emf = @HIGH_EMF_GAIN@/mag(S_2_1[@CARRIER_INDEX@])
set high_emf = "$&high_emf"

* Keep the default solver: KLU breaks .noise.
noise v(rf_out) vin lin 5 58e9 62e9
setplot previous
wrdata @NAME@_noise.txt inoise_spectrum onoise_spectrum

* Single tones, each from its own operating point
save v(rf_in) v(port_in) v(rf_out)
@TONES@
.endc
.end
