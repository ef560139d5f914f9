* Rielna macro

.subckt rielna_macro rf_in rf_out g1 b1 t1 e1 edc c1 mid b2 t2 c2 o2
+ vsense vref iref d0 d1 d2 d3 d4 dh vcc_rf vdd_lo gnd

xcore rf_in g1 b1 t1 e1 edc c1 mid b2 t2 c2 o2 rf_out vb1 vb2 vcc_rf gnd lna_core
xbias vcc_rf vb1 vb2 vsense vref iref gnd bias_replica
xdac vb1 d0 d1 d2 d3 d4 dh vcc_rf vdd_lo gnd trim_dac

* wire loads until the macro is extracted
xwires g1 b1 t1 e1 edc c1 mid b2 t2 c2 o2 vb1 vb2 vsense vref gnd wireloads_macro

.ends rielna_macro
