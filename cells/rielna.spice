* Rielna

.subckt rielna rf_in rf_out vcc_rf vdd_lo gnd iref
+ code_d0 code_d1 code_d2 code_d3 code_d4 half_d strobe_d comp_d

xmacro rf_in rf_out g1 b1 t1 e1 edc c1 mid b2 t2 c2 o2 vsense vref iref
+ vb1 idac d0 d1 d2 d3 d4 dh vcc_rf vdd_lo gnd rielna_macro

* bias reference, outside the macro
xref vcc_rf vb1 idac gnd bias_reference
xrefwires vb1 idac gnd wireloads_reference

* lines outside the macro
xlg g1 b1 line ind=151.7p
xlt1 t1 b1 line ind=124.4p
xle e1 edc line ind=44p
xls c1 mid line ind=118.7p
xlt2 t2 b2 line ind=121.7p
xlc c2 vcc_rf line ind=88.2p
xlo c2 o2 line ind=44.8p

* comparator
xcmp vsense vref strobe cmp_out vdd_lo gnd comparator

* drivers between logic and analog
xbd0 d0 code_d0 vdd_lo gnd sg13g2_buf_1
xbd1 d1 code_d1 vdd_lo gnd sg13g2_buf_1
xbd2 d2 code_d2 vdd_lo gnd sg13g2_buf_1
xbd3 d3 code_d3 vdd_lo gnd sg13g2_buf_1
xbd4 d4 code_d4 vdd_lo gnd sg13g2_buf_1
xbdh dh half_d vdd_lo gnd sg13g2_buf_1
xbst strobe strobe_d vdd_lo gnd sg13g2_buf_1
xbcp comp_d cmp_out vdd_lo gnd sg13g2_buf_1

.ends rielna
