* Estimated wire loads

* Routes from the bias reference to the macro, about 150 um each
.subckt wireloads_reference vb1 idac gnd
cw_vb1 vb1 gnd 20f
cw_idac idac gnd 20f
.ends wireloads_reference
