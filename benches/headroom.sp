Rielna headroom
.include $ROOT/cells/rielna.spice

* Solve with KLU, which ran a trim deck on the extracted macro a fifth
* faster than the default solver with the same figures
.option klu

.param code4=1 code3=0 code2=0 code1=0 code0=0 half=0 vlo_on=1
.param iref_val=94.5u ifix=375u vfix=1.5 vsupply=vdd

* supplies through the bond wires' resistance
* Their inductance rings against the on-chip decoupling during optran's
* ramp and stopped it at fast_cold and 85 C. A DC bench does not need it.
vsup sup 0 {vsupply}
rbw sup vcc_rf 0.5
vsuplo suplo 0 {vdd_lo*vlo_on}
rbwlo suplo vdd_lo 0.5
vvddref vddref 0 {vdd}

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

* code from the logic side
vc0 cd0 0 {code0*vdd_lo*vlo_on}
vc1 cd1 0 {code1*vdd_lo*vlo_on}
vc2 cd2 0 {code2*vdd_lo*vlo_on}
vc3 cd3 0 {code3*vdd_lo*vlo_on}
vc4 cd4 0 {code4*vdd_lo*vlo_on}
vch cdh 0 {half*vdd_lo*vlo_on}
vstb stb 0 0

xdut rf_in rf_out vcc_rf vdd_lo 0 iref cd0 cd1 cd2 cd3 cd4 cdh stb cmp rielna

* fT fixture, one finger at the core's own current density
* The collector follows the emitter through efix, so vfix is Vce. A 10 kohm
* base return and a 100 pF emitter bypass settle inside the supply ramp of
* optran, where a choke left the base floating at fast_cold and 85 C. The
* return takes a few percent of the AC base current at 20 GHz, the same at
* every Vce, so the knee, a ratio of two fT readings, does not move.
rfixb 0 fb 10k
ifixac 0 fb dc 0 ac 1
gfixe fe 0 unit 0 {ifix}
cfixe fe 0 100p
efix fc fcx fe 0 1
vfixce fcx 0 {vfix}
xqfix fc fb fe 0 npn13G2

.control
set num_threads=1
* Take every operating point from a supply ramp of 500 ns held to 1 us,
* repeated after each reset. Newton's method alone finds no operating point
* with the self-biased reference and the core's self-heating together, and
* the ramp at reltol=1e-4 takes three times as long for the same vsense.
* Shorter ramps failed with 'timestep too small' at fast_cold and 85 C.
option reltol=1e-3 method=gear
optran 1 0 0 10n 1u 500n
set tcorner = $temp
op
let supply = v(vddref)
set vcorner = "$&supply"

* search at 2.5 V and 27 C on this process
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
  optran 1 0 0 10n 1u 500n
  option temp=$searchtemp
  op
  if v(xdut.vsense) > v(xdut.vref)
    set code = $trialcode
  end
  let nextweight = $weight/2
  set weight = "$&nextweight"
end

echo "code_room = $code"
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
reset
option reltol=1e-3 method=gear
optran 1 0 0 10n 1u 500n
option temp=$searchtemp
op

let current = -1000*@l.xdut.xlc.lseries[i]
set icore_room = "$&current"

* that code held at the corner
alterparam vsupply=$vcorner
reset
option reltol=1e-3 method=gear
optran 1 0 0 10n 1u 500n
option temp=$tcorner
op
let stored_err = 100*abs(-1000*@l.xdut.xlc.lseries[i]/$icore_room - 1)
echo "icore_stored_err_pct = $&stored_err"

* search at the corner
set searchtemp = $tcorner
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
  optran 1 0 0 10n 1u 500n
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
reset
option reltol=1e-3 method=gear
optran 1 0 0 10n 1u 500n
option temp=$searchtemp
op

let current = -1000*@l.xdut.xlc.lseries[i]
echo "icore_ma = $&current"
set ifixval = "$&current"
let vce1 = v(xdut.c1) - v(xdut.e1)
let vce2 = v(xdut.c2) - v(xdut.mid)
let vcehigh = vce1
if vce2 > vce1
  let vcehigh = vce2
end
let vb1 = v(xdut.vb1)
* Probe the DAC by its net names in the extracted macro (xdac/s0 is xdac_s0)
let dacnodes = vector(20)
let dacnodes[0] = v(xdut.xmacro.xdac_s0)
let dacnodes[1] = v(xdut.xmacro.xdac_w0) - v(xdut.xmacro.xdac_s0)
let dacnodes[2] = v(xdut.xmacro.xdac_s1)
let dacnodes[3] = v(xdut.xmacro.xdac_w1) - v(xdut.xmacro.xdac_s1)
let dacnodes[4] = v(xdut.xmacro.xdac_s2)
let dacnodes[5] = v(xdut.xmacro.xdac_w2) - v(xdut.xmacro.xdac_s2)
let dacnodes[6] = v(xdut.xmacro.xdac_s3)
let dacnodes[7] = v(xdut.xmacro.xdac_w3) - v(xdut.xmacro.xdac_s3)
let dacnodes[8] = v(xdut.xmacro.xdac_s4)
let dacnodes[9] = v(xdut.xmacro.xdac_w4) - v(xdut.xmacro.xdac_s4)
let dacnodes[10] = v(xdut.xmacro.xdac_sh)
let dacnodes[11] = v(xdut.xmacro.xdac_wh) - v(xdut.xmacro.xdac_sh)
let dacnodes[12] = v(xdut.xmacro.xdac_sr)
let dacnodes[13] = v(xdut.xmacro.xdac_wr) - v(xdut.xmacro.xdac_sr)
let dacnodes[14] = v(xdut.xmacro.xdac_z0) - v(xdut.xmacro.xdac_s0)
let dacnodes[15] = v(xdut.xmacro.xdac_z1) - v(xdut.xmacro.xdac_s1)
let dacnodes[16] = v(xdut.xmacro.xdac_z2) - v(xdut.xmacro.xdac_s2)
let dacnodes[17] = v(xdut.xmacro.xdac_z3) - v(xdut.xmacro.xdac_s3)
let dacnodes[18] = v(xdut.xmacro.xdac_z4) - v(xdut.xmacro.xdac_s4)
let dacnodes[19] = v(xdut.xmacro.xdac_zh) - v(xdut.xmacro.xdac_sh)
let dachigh = vecmax(dacnodes)
set dacvds = "$&dachigh"
echo "vce1_v = $&vce1"
echo "vce2_v = $&vce2"
echo "vce_max_v = $&vcehigh"
echo "vb1_trim_v = $&vb1"
let vcelow = vce1
if vce2 < vce1
  let vcelow = vce2
end
set vcemin = "$&vcelow"
set vb1max = "$&vb1"
set vcemax = "$&vcehigh"
set dacvdsmax = $dacvds

* one LSB at the searched code
let nextcode = $code + 1
if $code > 30
  let nextcode = $code - 1
end
let bit4 = floor(nextcode/16) - 2*floor(nextcode/32)
let bit3 = floor(nextcode/8) - 2*floor(nextcode/16)
let bit2 = floor(nextcode/4) - 2*floor(nextcode/8)
let bit1 = floor(nextcode/2) - 2*floor(nextcode/4)
let bit0 = nextcode - 2*floor(nextcode/2)
alterparam code4=$&bit4
alterparam code3=$&bit3
alterparam code2=$&bit2
alterparam code1=$&bit1
alterparam code0=$&bit0
reset
option reltol=1e-3 method=gear
optran 1 0 0 10n 1u 500n
option temp=$tcorner
op
let lsb = 100*abs($ifixval + 1000*@l.xdut.xlc.lseries[i])/3
echo "lsb_pct = $&lsb"

* fT knee of one finger at the trimmed current
let fingercurrent = $ifixval/8000
alterparam ifix=$&fingercurrent
alterparam vfix=1.5
reset
option reltol=1e-3 method=gear
optran 1 0 0 10n 1u 500n
option temp=$tcorner
ac lin 1 20e9 20e9
let ftref = 20e9*mag(i(vfixce))
set fthigh = "$&ftref"
set kneelow = 0.1
set kneehigh = 1.5
repeat 12
  let middle = ($kneelow + $kneehigh)/2
  set trialvce = "$&middle"
  alterparam vfix=$trialvce
  reset
  option reltol=1e-3 method=gear
  optran 1 0 0 10n 1u 500n
  option temp=$tcorner
  ac lin 1 20e9 20e9
  let ft = 20e9*mag(i(vfixce))
  if ft > 0.9*$fthigh
    set kneehigh = $trialvce
  else
    set kneelow = $trialvce
  end
end
let knee = ($kneelow + $kneehigh)/2
let margin = $vcemin - knee
echo "knee_v = $&knee"
echo "knee_margin_v = $&margin"

* reset code 10000 with the half unit off
alterparam code4=1
alterparam code3=0
alterparam code2=0
alterparam code1=0
alterparam code0=0
alterparam half=0
reset
option reltol=1e-3 method=gear
optran 1 0 0 10n 1u 500n
option temp=$tcorner
op
let vce1 = v(xdut.c1) - v(xdut.e1)
let vce2 = v(xdut.c2) - v(xdut.mid)
let vcehigh = vce1
if vce2 > vce1
  let vcehigh = vce2
end
let vb1 = v(xdut.vb1)
let dacnodes = vector(20)
let dacnodes[0] = v(xdut.xmacro.xdac_s0)
let dacnodes[1] = v(xdut.xmacro.xdac_w0) - v(xdut.xmacro.xdac_s0)
let dacnodes[2] = v(xdut.xmacro.xdac_s1)
let dacnodes[3] = v(xdut.xmacro.xdac_w1) - v(xdut.xmacro.xdac_s1)
let dacnodes[4] = v(xdut.xmacro.xdac_s2)
let dacnodes[5] = v(xdut.xmacro.xdac_w2) - v(xdut.xmacro.xdac_s2)
let dacnodes[6] = v(xdut.xmacro.xdac_s3)
let dacnodes[7] = v(xdut.xmacro.xdac_w3) - v(xdut.xmacro.xdac_s3)
let dacnodes[8] = v(xdut.xmacro.xdac_s4)
let dacnodes[9] = v(xdut.xmacro.xdac_w4) - v(xdut.xmacro.xdac_s4)
let dacnodes[10] = v(xdut.xmacro.xdac_sh)
let dacnodes[11] = v(xdut.xmacro.xdac_wh) - v(xdut.xmacro.xdac_sh)
let dacnodes[12] = v(xdut.xmacro.xdac_sr)
let dacnodes[13] = v(xdut.xmacro.xdac_wr) - v(xdut.xmacro.xdac_sr)
let dacnodes[14] = v(xdut.xmacro.xdac_z0) - v(xdut.xmacro.xdac_s0)
let dacnodes[15] = v(xdut.xmacro.xdac_z1) - v(xdut.xmacro.xdac_s1)
let dacnodes[16] = v(xdut.xmacro.xdac_z2) - v(xdut.xmacro.xdac_s2)
let dacnodes[17] = v(xdut.xmacro.xdac_z3) - v(xdut.xmacro.xdac_s3)
let dacnodes[18] = v(xdut.xmacro.xdac_z4) - v(xdut.xmacro.xdac_s4)
let dacnodes[19] = v(xdut.xmacro.xdac_zh) - v(xdut.xmacro.xdac_sh)
let dachigh = vecmax(dacnodes)
set dacvds = "$&dachigh"
set vcemax_reset = "$&vcehigh"
if vcehigh > $vcemax
  set vcemax = "$&vcehigh"
end
if vb1 > $vb1max
  set vb1max = "$&vb1"
end
if $dacvds > $dacvdsmax
  set dacvdsmax = $dacvds
end

* code 0 with vdd_lo off
alterparam code4=0
alterparam vlo_on=0
reset
option reltol=1e-3 method=gear
optran 1 0 0 10n 1u 500n
option temp=$tcorner
op
let vce1 = v(xdut.c1) - v(xdut.e1)
let vce2 = v(xdut.c2) - v(xdut.mid)
let vcehigh = vce1
if vce2 > vce1
  let vcehigh = vce2
end
let vb1 = v(xdut.vb1)
let dacnodes = vector(20)
let dacnodes[0] = v(xdut.xmacro.xdac_s0)
let dacnodes[1] = v(xdut.xmacro.xdac_w0) - v(xdut.xmacro.xdac_s0)
let dacnodes[2] = v(xdut.xmacro.xdac_s1)
let dacnodes[3] = v(xdut.xmacro.xdac_w1) - v(xdut.xmacro.xdac_s1)
let dacnodes[4] = v(xdut.xmacro.xdac_s2)
let dacnodes[5] = v(xdut.xmacro.xdac_w2) - v(xdut.xmacro.xdac_s2)
let dacnodes[6] = v(xdut.xmacro.xdac_s3)
let dacnodes[7] = v(xdut.xmacro.xdac_w3) - v(xdut.xmacro.xdac_s3)
let dacnodes[8] = v(xdut.xmacro.xdac_s4)
let dacnodes[9] = v(xdut.xmacro.xdac_w4) - v(xdut.xmacro.xdac_s4)
let dacnodes[10] = v(xdut.xmacro.xdac_sh)
let dacnodes[11] = v(xdut.xmacro.xdac_wh) - v(xdut.xmacro.xdac_sh)
let dacnodes[12] = v(xdut.xmacro.xdac_sr)
let dacnodes[13] = v(xdut.xmacro.xdac_wr) - v(xdut.xmacro.xdac_sr)
let dacnodes[14] = v(xdut.xmacro.xdac_z0) - v(xdut.xmacro.xdac_s0)
let dacnodes[15] = v(xdut.xmacro.xdac_z1) - v(xdut.xmacro.xdac_s1)
let dacnodes[16] = v(xdut.xmacro.xdac_z2) - v(xdut.xmacro.xdac_s2)
let dacnodes[17] = v(xdut.xmacro.xdac_z3) - v(xdut.xmacro.xdac_s3)
let dacnodes[18] = v(xdut.xmacro.xdac_z4) - v(xdut.xmacro.xdac_s4)
let dacnodes[19] = v(xdut.xmacro.xdac_zh) - v(xdut.xmacro.xdac_sh)
let dachigh = vecmax(dacnodes)
set dacvds = "$&dachigh"
if vcehigh > $vcemax
  set vcemax = "$&vcehigh"
end
if vb1 > $vb1max
  set vb1max = "$&vb1"
end
if $dacvds > $dacvdsmax
  set dacvdsmax = $dacvds
end
let current = -1000*@l.xdut.xlc.lseries[i]
echo "icore_code0_ma = $&current"
echo "vce_max_untrimmed_v = $vcemax"
echo "vb1_max_v = $vb1max"
echo "dac_vds_max_v = $dacvdsmax"
.endc
.end
