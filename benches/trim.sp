Rielna trim
.include $ROOT/cells/rielna.spice
.include $ROOT/benches/whole_circuit.inc

* Solve with KLU, which ran a trim deck on the extracted macro a fifth
* faster than the default solver with the same figures
.option klu

.param iref_val=94.5u tramp=20n restore=0 wave=0
.param codein4=0 codein3=0 codein2=0 codein1=0 codein0=0 loadat=0

* 50 ohm ports
rsrc rf_in 0 50
rload rf_out 0 50

* flags for the control block
vflag restore_flag 0 {restore}
vrail rail_ref 0 {vdd_lo/2}
vwave wave_flag 0 {wave}

.save @l.xdut.xlc.lseries[i] trim_done trim_fail cd0 cd1 cd2 cd3 cd4 half_d start_pad restore_flag rail_ref wave_flag
+ xdut.vsense xdut.vref xdut.strobe

.control
set num_threads=1
option reltol=1e-3

* power-up, reset, search
tran 50p 300n
let midrail = rail_ref[0]
set threshold = "$&midrail"
let icore = -@l.xdut.xlc.lseries[i]
meas tran pretrim avg icore from=85n to=98n
meas tran trimmed avg icore from=285n to=300n
let pretrim_err = 100*(pretrim/3m - 1)
let signed_err = 100*(trimmed/3m - 1)
let err = abs(signed_err)
echo "pretrim_err_pct = $&pretrim_err"
echo "icore_signed_err_pct = $&signed_err"
echo "icore_err_pct = $&err"

* write the search for the datasheet's plot, only when asked
if wave_flag[0] > 0.5
  set wr_vecnames
  set wr_singlescale
  wrdata trim_wave.txt icore v(xdut.vsense) v(xdut.vref) v(xdut.strobe) v(cd4) v(cd3) v(cd2) v(cd1) v(cd0) v(trim_done)
end

* cycles from the trim_start edge to trim_done
* A failed measure stops the run here, so a search that never ends fails.
meas tran started when v(start_pad)=$threshold rise=1
meas tran finished when v(trim_done)=$threshold rise=1
let cycles = ceil((finished - started)/10n)
echo "search_cycles = $&cycles"

* code and flags read on the pins
set code = 0
let weight = 1
foreach bit cd0 cd1 cd2 cd3 cd4
  meas tran bit_level find v($bit) at=298n
  let code_sum = $code + weight*(bit_level gt $threshold)
  set code = "$&code_sum"
  let weight = weight*2
end
meas tran fail_level find v(trim_fail) at=298n
let fail_flag = fail_level gt $threshold
echo "code = $code"
echo "trim_fail = $&fail_flag"

* power cycle and restore the code found
if restore_flag[0] > 0.5
  let bit4 = floor($code/16) - 2*floor($code/32)
  let bit3 = floor($code/8) - 2*floor($code/16)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  alterparam codein4=$&bit4
  alterparam codein3=$&bit3
  alterparam codein2=$&bit2
  alterparam codein1=$&bit1
  alterparam codein0=$&bit0
  alterparam loadat=1
  set searched = "$&trimmed"
  reset
  tran 50p 160n
  let icore = -@l.xdut.xlc.lseries[i]
  meas tran restored avg icore from=145n to=160n
  meas tran loaded when v(trim_done)=$threshold rise=1
  let restore_err = 100*abs(restored/$searched - 1)
  echo "restore_err_pct = $&restore_err"
end
.endc
.end
