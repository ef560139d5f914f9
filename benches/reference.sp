Rielna bias reference

* Solve with KLU, which ran a trim deck on the extracted macro a fifth
* faster than the default solver with the same figures
.option klu

.param tramp=20n vbase=vdd stair=0 full=1

* supplies through bond wires
* vcc_rf ramps from 0 V to vbase, and the stair source adds 0.1 V steps on top
* for the supply sweep.
vsup sup stair pwl(0 0 {tramp} {vbase})
vstair stair 0 pwl(0 0 400n 0 410n {0.1*stair} 600n {0.1*stair} 610n {0.2*stair}
+ 800n {0.2*stair} 810n {0.3*stair} 1000n {0.3*stair} 1010n {0.4*stair} 1200n {0.4*stair}
+ 1210n {0.5*stair})
lbw sup sup_r 1n
rbw sup_r vcc_rf 0.5
vsuplo suplo 0 pwl(0 0 20n {vdd_lo})
lbwlo suplo suplo_r 1n
rbwlo suplo_r vdd_lo 0.5
vvddref vddref 0 {vdd}
vflag full_flag 0 {full}

* bias reference, each pin through an ammeter
vrefsup vcc_rf ref_vcc 0
xref ref_vcc ref_ibias ref_idac 0 bias_reference
vibias ref_ibias vb1 0
vidac ref_idac idac 0

* gauge for the DAC's gate node
* Two copies of the DAC's reference diode carry idac and 64/63 of it, so
* their gate voltages differ by 0.5 LSB of the full-scale sink (31.5 units)
* at the corner's process and temperature. The gauge belongs to the bench.
fgauge1 0 gauge1 vidac 1
fgauge2 0 gauge2 vidac {64/63}
xgauge1 gauge1 gauge1 0 0 sg13_lv_nmos w=25.6u l=6u ng=16 as=5.344p ad=4.864p ps=35.48u pd=31.68u
xgauge2 gauge2 gauge2 0 0 sg13_lv_nmos w=25.6u l=6u ng=16 as=5.344p ad=4.864p ps=35.48u pd=31.68u

* macro with its lines, the DAC at code 11111 with the half unit on
xmacro rf_in rf_out g1 b1 t1 e1 edc c1 mid b2 t2 c2 o2 vsense vref iref vb1 idac
+ vdd_lo vdd_lo vdd_lo vdd_lo vdd_lo vdd_lo vcc_rf vdd_lo 0 rielna_macro
rtester iref 0 1meg
ctester iref 0 2p
xlg g1 b1 line ind=148p
xlt1 t1 b1 line ind=150p
xle e1 edc line ind=52p
xls c1 mid line ind=114p
xlt2 t2 b2 line ind=150p
xlc c2 vcc_rf line ind=97p
xlo c2 o2 line ind=86p
rsrc rf_in 0 50
rload rf_out 0 50

.save i(vibias) i(vidac) @l.xlc.lseries[i] i(vrefsup) v(idac) v(gauge1) v(gauge2) v(vcc_rf) v(vddref) v(full_flag)

.control
set num_threads=1
option method=gear
set tcorner = $temp

* Every figure comes from a transient from 0 V, because an operating point
* that fails falls back to a transient of its own and can land off the running state.

* start-up on a 20 ns ramp, then the settled values
echo "reference: 20 ns ramp at the corner"
tran 0.05n 400n 0 0.5n
let supply = v(vddref)[0]
set vcorner = "$&supply"
let runflag = v(full_flag)[0]
set runfull = "$&runflag"
let vthreshold = 2.25
if supply < 2.262
  let vthreshold = 0.995*supply
end
set vthreshold = "$&vthreshold"
let tail = time ge 350n
let ibfinal = 1e6*mean(i(vibias)*tail)/mean(tail)
let idacfinal = 1e6*mean(i(vidac)*tail)/mean(tail)
let ownfinal = 1e6*mean((i(vrefsup) - i(vibias))*tail)/mean(tail)
let corefinal = -1e6*mean(@l.xlc.lseries[i]*tail)/mean(tail)
echo "ibias_ua = $&ibfinal"
echo "idac_ua = $&idacfinal"
echo "reference_supply_ua = $&ownfinal"
echo "core_current_ua = $&corefinal"
set ibfinal = "$&ibfinal"
let gatefinal = mean(v(idac)*tail)/mean(tail)
set gatefinal = "$&gatefinal"
let gatetol = mean((v(gauge2) - v(gauge1))*tail)/mean(tail)
let gatetolmv = 1000*gatetol
echo "gate_lsb_mv = $&gatetolmv"
set gatetol = "$&gatetol"
let above = v(vcc_rf) ge $vthreshold
let tcross = vecmin(time + 1 - above)
if tcross > vecmax(time)
  let tcross = vecmax(time)
end
let ibout = abs(1e6*i(vibias)/$ibfinal - 1) gt 0.01
* The DAC sits inside the drawn macro, so its sink is judged at its gate node
* idac, within the gauge's 0.5 LSB. The core current is left out, because it
* follows the supply on the slow ramp.
let gateout = abs(v(idac) - $gatefinal) gt $gatetol
let tlate = vecmax(time*((ibout + gateout) gt 0.5))
let startup = 1e9*(tlate - tcross)
if startup < 0
  let startup = 0
end
echo "startup_ns = $&startup"

if $runfull > 0.5

  * supply steps of 0.1 V from 2.25 to 2.75 V
  echo "reference: supply steps"
  alterparam vbase=2.25
  alterparam stair=1
  reset
  option temp=$tcorner
  tran 0.1n 1400n 0 1n
  set ibhigh = 0
  set iblow = 1e9
  foreach tend 400e-9 600e-9 800e-9 1000e-9 1200e-9 1400e-9
    let window = (time ge ($tend - 50e-9)) and (time le $tend)
    let ibstep = 1e6*mean(i(vibias)*window)/mean(window)
    let vstep = mean(v(vcc_rf)*window)/mean(window)
    echo "ibias at $&vstep V: $&ibstep uA"
    if ibstep > $ibhigh
      set ibhigh = "$&ibstep"
    end
    if ibstep < $iblow
      set iblow = "$&ibstep"
    end
  end
  let supply_pct = 100*($ibhigh - $iblow)/$ibfinal
  echo "ibias_supply_pct = $&supply_pct"
  alterparam vbase=$vcorner
  alterparam stair=0

  * temperature from -20 to 85 C at the corner's process and supply
  echo "reference: temperature"
  reset
  option temp=27
  tran 0.05n 300n 0 0.5n
  let tail = time ge 250n
  let ibroom = 1e6*mean(i(vibias)*tail)/mean(tail)
  echo "ibias at 27 C: $&ibroom uA"
  set ibroom = "$&ibroom"
  set tempworst = 0
  foreach tsweep -20 0 55 85
    reset
    option temp=$tsweep
    tran 0.05n 300n 0 0.5n
    let tail = time ge 250n
    let ibtemp = 1e6*mean(i(vibias)*tail)/mean(tail)
    echo "ibias at $tsweep C: $&ibtemp uA"
    let change = 100*abs(ibtemp/$ibroom - 1)
    if change > $tempworst
      set tempworst = "$&change"
    end
  end
  echo "ibias_temp_pct = $tempworst"

  * start-up on a 100 us ramp of vcc_rf, vdd_lo already up
  * The settled values of the 20 ns ramp are the reference here, because that
  * ramp starts the cell through its own capacitances even without a start-up branch.
  echo "reference: 100 us ramp"
  alterparam tramp=100u
  reset
  option temp=$tcorner
  tran 20n 100.4u 0 20n
  let above = v(vcc_rf) ge $vthreshold
  let tcross = vecmin(time + 1 - above)
  if tcross > vecmax(time)
    let tcross = vecmax(time)
  end
  let ibout = abs(1e6*i(vibias)/$ibfinal - 1) gt 0.01
  let gateout = abs(v(idac) - $gatefinal) gt $gatetol
  let tlate = vecmax(time*((ibout + gateout) gt 0.5))
  let startup = 1e9*(tlate - tcross)
  if startup < 0
    let startup = 0
  end
  echo "startup_slow_ns = $&startup"
end
.endc
.end
