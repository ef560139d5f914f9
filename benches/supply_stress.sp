Rielna Vce over supply transients
.include $ROOT/cells/rielna.spice

* Solve with KLU, which ran a trim deck on the extracted macro a fifth
* faster than the default solver with the same figures
.option klu

* Both rails rise from 0 V in tramp, the datasheet's power-up ramp. After
* the circuit has settled, vcc_rf alone drops out: it falls to 0 V in
* 10 ns, stays there 50 ns and rises again in tramp.
.param iref_val=94.5u tramp=20n tdrop=300n
.param tback={tdrop+60n}

* supplies through the bond wires
vsup sup 0 pwl(0 0 {tramp} {vdd} {tdrop} {vdd} {tdrop+10n} 0 {tback} 0 {tback+tramp} {vdd})
lbw sup sup_r 1n
rbw sup_r vcc_rf 0.5
vsuplo suplo 0 pwl(0 0 {tramp} {vdd_lo})
lbwlo suplo suplo_r 1n
rbwlo suplo_r vdd_lo 0.5

* tester reference current
iiref 0 iref {iref_val}
rtester iref 0 1meg
ctester iref 0 2p

* 50 ohm ports
rsrc rf_in 0 50
rload rf_out 0 50

* A static code, 17 with the half unit on, into the top level's kit buffers:
* the bits that are set follow vdd_lo up its ramp.
xdut rf_in rf_out vcc_rf vdd_lo 0 iref
+ vdd_lo 0 0 0 vdd_lo vdd_lo 0 cmp rielna

* a reference time after the run
vmark mark 0 {tdrop}

.save xdut.c1 xdut.e1 xdut.c2 xdut.mid @l.xdut.xlc.lseries[i] mark

.control
set num_threads=1
option reltol=1e-3

* The whole transient: power-up, settling, dropout and return. No initial
* condition: the operating point at time zero has every supply at 0 V.
tran 0.1n 600n 0 0.2n
let t_drop = mark[0]
let vce1 = v(xdut.c1) - v(xdut.e1)
let vce2 = v(xdut.c2) - v(xdut.mid)
let icore = -@l.xdut.xlc.lseries[i]

* power-up ramp and settling, then the dropout and return
let t_stop = t_drop - 1n
let t_back = t_drop + 1n
meas tran vce1_ramp max vce1 from=0 to=$&t_stop
meas tran vce2_ramp max vce2 from=0 to=$&t_stop
meas tran vce1_return max vce1 from=$&t_back to=600n
meas tran vce2_return max vce2 from=$&t_back to=600n
let t_settle = t_drop - 20n
meas tran icore_settled avg icore from=$&t_settle to=$&t_stop
meas tran icore_end avg icore from=580n to=600n

* seconds above 1.6 V for each device, over the whole run
let over2 = vce2 gt 1.6
let over1 = vce1 gt 1.6
meas tran above2 integ over2 from=0 to=600n
meas tran above1 integ over1 from=0 to=600n

let vce_max = max(max(vce1_ramp, vce2_ramp), max(vce1_return, vce2_return))
echo "vce1_ramp_v = $&vce1_ramp"
echo "vce2_ramp_v = $&vce2_ramp"
echo "vce1_return_v = $&vce1_return"
echo "vce2_return_v = $&vce2_return"
echo "vce_transient_max_v = $&vce_max"
let above1_ns = 1e9*above1
let above2_ns = 1e9*above2
echo "vce1_above_ns = $&above1_ns"
echo "vce2_above_ns = $&above2_ns"
let settled_ma = 1000*icore_settled
let end_ma = 1000*icore_end
echo "icore_settled_ma = $&settled_ma"
echo "icore_return_ma = $&end_ma"
.endc
.end
