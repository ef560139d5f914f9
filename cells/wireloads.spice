* Estimated wire loads

* Capacitance to ground of the macro's wires until the layout is extracted.
* RF nodes are short stubs between a finger row and its line pad (3 to 5 fF),
* bias and sense nodes run across the array (10 to 20 fF).
.subckt wireloads_macro g1 b1 t1 e1 edc c1 mid b2 t2 c2 o2 vb1 vb2 vsense vref gnd
cw_g1 g1 gnd 3f
cw_b1 b1 gnd 4f
cw_t1 t1 gnd 2f
cw_e1 e1 gnd 3f
cw_edc edc gnd 3f
cw_c1 c1 gnd 5f
cw_mid mid gnd 5f
cw_b2 b2 gnd 4f
cw_t2 t2 gnd 2f
cw_c2 c2 gnd 5f
cw_o2 o2 gnd 3f
cw_vb1 vb1 gnd 20f
cw_vb2 vb2 gnd 15f
cw_vsense vsense gnd 10f
cw_vref vref gnd 10f
.ends wireloads_macro

* Routes from the bias reference to the macro, about 150 um each
.subckt wireloads_reference vb1 idac gnd
cw_vb1 vb1 gnd 20f
cw_idac idac gnd 20f
.ends wireloads_reference
