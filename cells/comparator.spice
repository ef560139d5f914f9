* Trim comparator

.subckt comparator inp inn strobe out vdd_lo gnd

* strobe inverter
xstrobe_p reset strobe vdd_lo vdd_lo sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xstrobe_n reset strobe gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* tail switch
xtail tail reset vdd_lo vdd_lo sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* input pair
xinp mid_inp inp tail vdd_lo sg13_lv_pmos w=20u l=0.8u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xinn mid_inn inn tail vdd_lo sg13_lv_pmos w=20u l=0.8u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* kickback cancellers
xcancel_inp reset inp reset vdd_lo sg13_lv_pmos w=10u l=0.8u ng=2 as=3.4p ad=1.9p ps=21.96u pd=10.76u
xcancel_inn reset inn reset vdd_lo sg13_lv_pmos w=10u l=0.8u ng=2 as=3.4p ad=1.9p ps=21.96u pd=10.76u

* cross-coupled pmos
xcross_p_inp latch_inp latch_inn mid_inp vdd_lo sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xcross_p_inn latch_inn latch_inp mid_inn vdd_lo sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* cross-coupled nmos
xcross_n_inp latch_inp latch_inn gnd gnd sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcross_n_inn latch_inn latch_inp gnd gnd sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset switches
xreset_mid_inp mid_inp reset gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset_mid_inn mid_inn reset gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset_latch_inp latch_inp reset gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset_latch_inn latch_inn reset gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output inverters
xset_p set_b latch_inn vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xset_n set_b latch_inn gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_p clear_b latch_inp vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclear_n clear_b latch_inp gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* nand sr latch
xout_p1 out set_b vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout_p2 out out_b vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout_n1 out set_b out_stack gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout_n2 out_stack out_b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout_b_p1 out_b clear_b vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout_b_p2 out_b out vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout_b_n1 out_b clear_b out_b_stack gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout_b_n2 out_b_stack out gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comparator
