* Rielna macro

.subckt rielna_macro rf_in rf_out g1 b1 t1 e1 edc c1 mid b2 t2 c2 o2
+ vsense vref iref vb1 idac d0 d1 d2 d3 d4 dh vcc_rf vdd_lo gnd

xcore rf_in g1 b1 t1 e1 edc c1 mid b2 t2 c2 o2 rf_out vb1 vb2 vcc_rf gnd lna_core
xbias vcc_rf vb1 vb2 vsense vref iref edc gnd bias_replica
xdac vb1 idac d0 d1 d2 d3 d4 dh vdd_lo gnd trim_dac

* Decouple vdd_lo at the DAC
* The DAC's cascode gates sit on vdd_lo next to vb1. Left to its bond wire,
* vdd_lo moved S21 by 0.44 dB and K at fast_cold from 1.23 to 1.42 with the
* comparator's held state.
xcvlo0 vdd_lo gnd cap_cmim w=30u l=30u   ; 1.4 pF each
xcvlo1 vdd_lo gnd cap_cmim w=30u l=30u

.ends rielna_macro
