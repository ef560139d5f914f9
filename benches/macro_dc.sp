Rielna macro at its trim point

.param iref_val=94.5u ibias_val=495u idac_val=102u

* supplies
vsup vcc_rf 0 {vdd}
vsuplo vdd_lo 0 {vdd_lo}

* the reference's two outputs and the tester's current
* optran leaves an independent current source at a tenth of its value, so
* each DC current here is a transconductance from a control voltage, and the
* sweep scales ibias alone.
vunit unit 0 1
vscale scale 0 1
gibias vcc_rf vb1 scale 0 {ibias_val}
gidac vcc_rf idac unit 0 {idac_val}
giref 0 iref unit 0 {iref_val}
rtester iref 0 1meg

* macro at code 00000, with an ammeter on the core's supply
* Each line is its DC resistance here (2 pi 60 GHz L / 15), which the
* replica's feeds and Rs copy.
xmacro rf_in rf_out g1 b1 t1 e1 edc c1 mid b2 t2 c2 o2 vsense vref iref vb1 idac
+ 0 0 0 0 0 0 vcc_rf vdd_lo 0 rielna_macro
rlg g1 b1 3.813
rlt1 t1 b1 3.127
rle e1 edc 1.106
rls c1 mid 2.983
rlt2 t2 b2 3.059
rlc c2 core_supply 2.217
rlo c2 o2 1.126
vcore vcc_rf core_supply 0
rsrc rf_in 0 50
rload rf_out 0 50

.control
set num_threads=1
option method=gear

* sweep ibias through the trim point, where vsense meets vref
echo "macro_dc: ibias sweep"
dc vscale 0.6 1.4 0.005
let difference = v(vsense) - v(vref)
let icore = i(vcore)
meas dc icore_trim find icore when difference=0
meas dc scale_trim find v(scale) when difference=0
let error = 100*(icore_trim/3m - 1)
let ibias_trim = 1e6*scale_trim*495e-6
let icore_ma = 1000*icore_trim
echo "ibias at the trim point: $&ibias_trim uA"
echo "icore_trim_ma = $&icore_ma"
echo "trim_point_err_pct = $&error"
.endc
.end
